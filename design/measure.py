"""Table measurements

Pure measurement functions for the design tables.

Everything here takes arrays (or a file path, for the reader) and returns numbers; nothing runs a simulator.
Every function raises ValueError on an input it cannot measure (missing file, garbled line, no crossing,
empty set, NaN); it never returns 0 or a default in place of a figure.
"""
import math
import os

import numpy as np


# ---------------------------------------------------------------------------------------------------------
# ngspice output reader
# ---------------------------------------------------------------------------------------------------------
def read_wrdata(path):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict lower-case name -> 1-D float array; the first column (the scale) is stored under its header name
    and also under the key '_scale'. Raises ValueError on a missing or empty file, a missing header, a line
    with the wrong number of fields, a field that is not a number, or a NaN/inf value.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file (the simulation did not write it)")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = [nm.lower() for nm in lines[0].split()]   # ngspice names are case-insensitive
    if not names:
        raise ValueError(f"{path}: empty header")
    for nm in names:
        try:
            float(nm)
        except ValueError:
            continue
        raise ValueError(f"{path}: header field {nm!r} is a number; the file has no vector names")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{k}: {len(fields)} fields, header has {len(names)}")
        try:
            vals = [float(x) for x in fields]
        except ValueError as exc:
            raise ValueError(f"{path}:{k}: not a number ({exc})") from None
        if not all(math.isfinite(v) for v in vals):
            raise ValueError(f"{path}:{k}: non-finite value")
        rows.append(vals)
    arr = np.array(rows, dtype=float)
    out = {nm: arr[:, i] for i, nm in enumerate(names)}
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    out["_scale"] = arr[:, 0]
    return out


def column(data, name):
    """The named vector of a read_wrdata result (any case), or ValueError naming what is missing."""
    name = name.lower()
    if name not in data:
        raise ValueError(f"vector {name!r} missing from simulation output")
    return data[name]


# ---------------------------------------------------------------------------------------------------------
# I-V curve measures
# ---------------------------------------------------------------------------------------------------------
def _check_curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise ValueError("curve needs two 1-D arrays of equal length >= 3")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("curve has non-finite values")
    if not np.all(np.diff(x) > 0):
        raise ValueError("sweep variable must increase strictly")
    return x, y


def gm_over_id(vg, i_d):
    """gm/ID = d ln|ID| / dVG (1/V), by second-order finite differences on ln|ID|.

    vg is the gate drive (VGS for nmos, VSG for pmos); i_d may carry either sign but must not cross zero.
    Exact for ID = I0 exp(VG/(n UT)); second-order accurate elsewhere.
    """
    vg, i_d = _check_curve(vg, i_d)
    a = np.abs(i_d)
    if np.any(a <= 0):
        raise ValueError("ID is zero somewhere; gm/ID undefined")
    if not (np.all(i_d > 0) or np.all(i_d < 0)):
        raise ValueError("ID changes sign along the sweep")
    return np.gradient(np.log(a), vg, edge_order=2)


def interp_at(x, y, x0):
    """Linear interpolation of y at x0 inside the sweep; ValueError outside it."""
    x, y = _check_curve(x, y)
    if not (x[0] <= x0 <= x[-1]):
        raise ValueError(f"{x0} outside the sweep [{x[0]}, {x[-1]}]")
    return float(np.interp(x0, x, y))


def vth_constant_current(vg, i_d, i_crit):
    """Threshold by the constant-current method: the VG at which |ID| first reaches i_crit.

    Interpolates log|ID| linearly between sweep points. Raises if |ID| never reaches i_crit or starts above it.
    """
    vg, i_d = _check_curve(vg, i_d)
    if i_crit <= 0:
        raise ValueError("i_crit must be positive")
    a = np.abs(i_d)
    if a[0] >= i_crit:
        raise ValueError("|ID| already at or above i_crit at the start of the sweep")
    above = np.nonzero(a >= i_crit)[0]
    if len(above) == 0:
        raise ValueError("|ID| never reaches i_crit in the sweep")
    k = above[0]
    if a[k - 1] <= 0:
        raise ValueError("|ID| is zero below the crossing")
    la, lb, lc = math.log(a[k - 1]), math.log(a[k]), math.log(i_crit)
    return float(vg[k - 1] + (vg[k] - vg[k - 1]) * (lc - la) / (lb - la))


def vg_at_gmid(vg, gmid, target):
    """The highest VG at which gm/ID is still >= target, i.e. where gm/ID falls through target above its peak.

    Raises if gm/ID never reaches target, or if it stays above target to the end of the sweep (no limit found).
    """
    vg, gmid = _check_curve(vg, gmid)
    k_peak = int(np.argmax(gmid))
    if gmid[k_peak] < target:
        raise ValueError(f"gm/ID peaks at {gmid[k_peak]:.3g} /V, below {target} /V")
    tail = gmid[k_peak:]
    below = np.nonzero(tail < target)[0]
    if len(below) == 0:
        raise ValueError(f"gm/ID stays above {target} /V to the end of the sweep")
    k = k_peak + below[0]
    x0, x1, y0, y1 = vg[k - 1], vg[k], gmid[k - 1], gmid[k]
    return float(x0 + (x1 - x0) * (y0 - target) / (y0 - y1))


def gate_charge(vg, cgg):
    """Charge drawn to take the gate from vg[0] to vg[-1], the trapezoid integral of Cgg dVG."""
    vg, cgg = _check_curve(vg, cgg)
    return float(np.sum(0.5 * (cgg[1:] + cgg[:-1]) * np.diff(vg)))


# ---------------------------------------------------------------------------------------------------------
# waveform measures
# ---------------------------------------------------------------------------------------------------------
def crossings(t, v, level, edge):
    """Times at which v crosses level in the given direction ('rise' or 'fall'), linearly interpolated."""
    t, v = _check_curve(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    d = v - level
    if edge == "rise":
        k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        k = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-d[k]) / (d[k + 1] - d[k])


def first_crossing(t, v, level, edge, after=None):
    """The first crossing of level in the given direction at or after `after`; ValueError if there is none."""
    c = crossings(t, v, level, edge)
    if after is not None:
        c = c[c >= after]
    if len(c) == 0:
        raise ValueError(f"no {edge} crossing of {level:.4g} V" + (f" after {after:.4g} s" if after else ""))
    return float(c[0])


def delay(t, vin, vout, vdd, in_edge, out_edge, after=None, before=None):
    """Delay from vin's first 50 % crossing (direction in_edge, at or after `after`) to vout's next 50 %
    crossing in direction out_edge. Positive by construction; raises if either crossing is missing, or if
    the output crossing comes at or after `before` (the next input edge, which would make it meaningless)."""
    half = 0.5 * vdd
    t_in = first_crossing(t, vin, half, in_edge, after)
    t_out = first_crossing(t, vout, half, out_edge, t_in)
    if before is not None and t_out >= before:
        raise ValueError(f"output crossing at {t_out:.4g} s is not before {before:.4g} s")
    return t_out - t_in


def transition(t, v, vdd, edge, after=None, lo=0.1, hi=0.9):
    """10-90 % (by default) transition time of the first edge in direction `edge` at or after `after`."""
    if not 0 < lo < hi < 1:
        raise ValueError("need 0 < lo < hi < 1")
    if edge == "rise":
        t0 = first_crossing(t, v, lo * vdd, "rise", after)
        t1 = first_crossing(t, v, hi * vdd, "rise", t0)
    elif edge == "fall":
        t0 = first_crossing(t, v, hi * vdd, "fall", after)
        t1 = first_crossing(t, v, lo * vdd, "fall", t0)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t1 - t0


# ---------------------------------------------------------------------------------------------------------
# statistics over corners and samples
# ---------------------------------------------------------------------------------------------------------
def worst(values, mode):
    """Pick the worst of a {corner: value} mapping: mode 'max' takes the largest, 'min' the smallest.

    Returns (corner, value). Raises on an empty mapping, a NaN or None value, or an unknown mode.
    Ties go to the first corner in the mapping's order.
    """
    if mode not in ("max", "min"):
        raise ValueError(f"mode must be 'max' or 'min', not {mode!r}")
    if not values:
        raise ValueError("no values to pick a worst from")
    best_k, best_v = None, None
    for k, v in values.items():
        if v is None or not math.isfinite(float(v)):
            raise ValueError(f"value for {k!r} is not a finite number")
        v = float(v)
        if best_v is None or (v > best_v if mode == "max" else v < best_v):
            best_k, best_v = k, v
    return best_k, best_v


def relative_sigma(samples):
    """Sample standard deviation (n - 1) over the magnitude of the mean; needs at least 3 finite samples."""
    a = np.asarray(samples, dtype=float)
    if a.ndim != 1 or len(a) < 3:
        raise ValueError("need at least 3 samples")
    if not np.all(np.isfinite(a)):
        raise ValueError("non-finite sample")
    m = float(np.mean(a))
    if m == 0:
        raise ValueError("zero mean")
    return float(np.std(a, ddof=1) / abs(m))


# ---------------------------------------------------------------------------------------------------------
# pulses and charge
# ---------------------------------------------------------------------------------------------------------
def pulse(t, v, vdd, after=None):
    """The first high pulse of v at or after `after`: (rising 50 % crossing, the next falling 50 % crossing).
    Raises when the pulse does not start, or does not end inside the record."""
    t_on = first_crossing(t, v, 0.5 * vdd, "rise", after)
    t_off = first_crossing(t, v, 0.5 * vdd, "fall", t_on)
    return t_on, t_off


def integral(t, y, t0=None, t1=None):
    """Trapezoid integral of y dt from t0 to t1 (default: the whole record), with y interpolated at the ends.
    Raises when [t0, t1] is empty or reaches outside the record."""
    t, y = _check_curve(t, y)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"integral from {t0:.4g} to {t1:.4g} s is empty or outside the record "
                         f"[{t[0]:.4g}, {t[-1]:.4g}]")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))
