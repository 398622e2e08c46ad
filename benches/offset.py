#!/usr/bin/env python3
"""Offset bench

The sense amplifier's offset, trim and drift (a signoff command bench).

One run is one corner or one mismatch sample: every simulation of the run goes through ONE ngspice process in
pipe mode, so the mismatch draw stays the same. Each decision is one short transient: both inputs start at VDD,
move to their levels with a real edge through a source resistance onto a bitline's capacitance (86 fF), are cut
loose from their sources before SAE rises through a kit buffer, and float through the decision as the bitlines do
(so the pair's kickback moves them). The offset is the input difference vd = V(INP) - V(INN) at which DEC flips (DEC = 1 for
vd below it), found by a binary search of fixed step count.

Common modes: count n puts the higher input at VDD - n * step, step = min(30 mV, 0.45 VDD / 16): the largest
step the column's budget allows at that supply (30 mV at the strongest corner, and 16 steps within a swing of
0.45 VDD), so the common modes reach as low as the column can put them (28.1 mV a count at 1.0 V).

Printed figures (name = number): pretrim_mv (signed, code 32, count 0), range_mv, residual_mv (largest |offset|
after the SAR at counts 0, 1, 8, 15), reach_ratio (count 16 over count 0), code; and beside them off_code0_mv,
off_code63_mv, lsb_mv, residual_count<n>_mv, t_decide_ps and t_decide_count15_ps (SAE to DEC, 50 % to 50 %, 5 mV
beyond the trimmed offset), energy_fj (the sense amplifier's supply over one cycle, times VDD), drift_temp_mv,
drift_vdd_mv and drift_residual_mv (the SAR's code used at the other temperature / supply end, counts 0 and 15;
drift_measured = 0 in their place when the latch cannot decide there), recal_temp_mv, recal_vdd_mv and
recal_residual_mv (the code kept after 10 K and 5 % supply, the moves that recalibration bounds), decisions and
slow_decisions. A mismatch sample (SIGNOFF_SEED set) measures only what its rows read: range, reach, LSB,
decision time and energy are figures of the corners.
Exit status 1 when a simulation fails or its output cannot be read, 2 for a missing environment or file.
Environment (signoff): SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

R_SOURCE = 1e3          # source resistance (ohm): 86 ps with the bitline, settled to 1e-4 before SAE
C_BITLINE = "86f"       # a bitline's capacitance on each input (kit wire-load element)
WINDOW_MV = 64.0        # offset search window: -64 .. +64 mV
SEARCH_STEPS = 10       # 128 mV / 2^10 = 0.125 mV resolution
NARROW_WINDOW_MV = 16.0 # residual searches: -16 .. +16 mV first (the wide window when outside it)
NARROW_STEPS = 8        # 32 mV / 2^8 = 0.125 mV resolution
DRIFT_COUNTS = (0, 15)  # common modes for the code-at-another-temperature/supply case
RES_COUNTS = (0, 1, 8, 15)
REACH_COUNT = 16
BITS = 6
MID_CODE = 32
T_IN0, T_IN1 = 0.1e-9, 0.2e-9      # input edge (bitlines move from VDD to their level)
T_SAE = 1.0e-9                    # SAE rise at the source (about 10 RC after the input edge)
T_FLOAT = 0.1e-9                  # inputs cut loose this long before SAE rises
T_EVAL = 4e-9                     # DEC is read this long after SAE rises
T_EVAL_LONG = 10e-9              # second look when the latch is still resolving (input at its trip point)
OVERDRIVE_MV = 5.0                # decision-time and energy run: inputs this far beyond the trimmed offset
TEMP_EXTREMES = (-20.0, 85.0)
VDD_EXTREMES = (1.0, 1.32)
RECAL_DT = 10.0                   # temperature move that recalibration bounds (K)
RECAL_DV = 0.05                   # supply move that recalibration bounds (fraction)


class BenchError(RuntimeError):
    """A simulation failed or gave output that cannot be read: the run must fail."""


class OutsideWindow(BenchError):
    """The offset lies outside the search window."""


# ---------------------------------------------------------------- pure arithmetic (tested in tests/test_offset.py)

def count_step(vdd):
    """Input step per count (V) used for the common modes: min(30 mV, 0.45 VDD / 16)."""
    return min(0.030, 0.45 * vdd / 16)


def input_levels(cm, vd):
    """Levels of INP and INN for vd = V(INP) - V(INN) at a count's level cm: the higher input sits at cm."""
    return cm + min(vd, 0.0), cm - max(vd, 0.0)


def bisect_offset(decide, lo, hi, steps):
    """Input difference at which decide(vd) turns from 1 (vd below the offset) to 0, by `steps` halvings of
    [lo, hi]. Returns the middle of the last bracket: resolution (hi - lo) / 2^steps. A search that never left
    one end of the window (every decision the same way) raises OutsideWindow.
    """
    if not lo < hi or steps < 1:
        raise ValueError("bad search window")
    low, high = lo, hi
    for _ in range(steps):
        mid = 0.5 * (low + high)
        result = decide(mid)
        if result not in (0, 1):
            raise BenchError(f"decision is {result!r}, not 0 or 1")
        if result == 1:
            low = mid
        else:
            high = mid
    if high == hi:
        raise OutsideWindow(f"offset above the search window: DEC = 1 up to {hi * 1e3:.3f} mV")
    if low == lo:
        raise OutsideWindow(f"offset below the search window: DEC = 0 down to {lo * 1e3:.3f} mV")
    return 0.5 * (low + high)


def sar_search(decide_at_code, bits=BITS):
    """The calibration's search: MSB first from code 0, set bit k, decide with equal inputs, clear it if DEC = 1."""
    code = 0
    for k in reversed(range(bits)):
        code |= 1 << k
        result = decide_at_code(code)
        if result not in (0, 1):
            raise BenchError(f"decision is {result!r}, not 0 or 1")
        if result == 1:
            code &= ~(1 << k)
    return code


def worst_abs(values):
    """Largest magnitude of a non-empty list of finite numbers."""
    values = list(values)
    if not values or any(not math.isfinite(v) for v in values):
        raise BenchError(f"no finite values to pick a worst from: {values!r}")
    return max(abs(v) for v in values)


def trim_range(off0, off32, off63):
    """Least reach of the trim from mid code: min(|off(0) - off(32)|, |off(63) - off(32)|)."""
    return min(abs(off0 - off32), abs(off63 - off32))


def reach_ratio(off0_low, off63_low, off0_top, off63_top):
    """Reach off(63) - off(0) at a low common mode over that at the top one."""
    top = off63_top - off0_top
    if top == 0:
        raise BenchError("the trim has no reach at the top common mode")
    return (off63_low - off0_low) / top


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"error|timestep too small|aborted|singular matrix|no such vector|not available|"
                        r"unknown|cannot|can't|failed", re.I)


def parse_values(lines, names):
    """Values of 'name = number' lines for the given names, from ngspice output; raises on errors or gaps."""
    found = {}
    for line in lines:
        text = line.strip()
        if ERROR_LINE.search(text):
            raise BenchError(f"ngspice: {text}")
        match = re.fullmatch(rf"([A-Za-z_]\w*)\s*=\s*({NUMBER})", text)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def decision(values, vdd, final=False):
    """DEC from the final levels of DEC, OP and ON.

    Returns 0 or 1 when the latch has decided cleanly (OP and ON a rail apart, DEC at a rail and agreeing with
    them), None when it is still resolving, which includes a DEC still at its old level just after a late split
    of OP and ON (the output latch follows them by a few inverter delays). With final=True (after the long
    evaluation) a latch still resolving is taken as sitting at its trip point and decided by the sign of
    ON - OP, as long as it has evaluated (OP and ON are not both still high); every other inconsistency raises.
    """
    dec, op, on = values["dd"], values["dop"], values["don"]
    if min(op, on) > 0.8 * vdd:
        raise BenchError(f"latch did not evaluate: OP = {op:.3f} V, ON = {on:.3f} V")
    clean_dec = dec < 0.1 * vdd or dec > 0.9 * vdd
    if abs(op - on) >= 0.8 * vdd and clean_dec:
        bit = 1 if dec > 0.5 * vdd else 0
        if bit != (1 if on < op else 0):
            if not final:
                return None
            raise BenchError(f"DEC = {bit} disagrees with the latch outputs OP = {op:.3f} V, ON = {on:.3f} V")
        return bit
    if not final:
        return None
    return 1 if on < op else 0


def read_table(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs) as lists; raises on a missing or garbled file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no waveform file: {error}") from None
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise BenchError(f"garbled waveform line: {line[:80]!r}") from None
        if len(row) != 2 * columns:
            raise BenchError(f"waveform line has {len(row)} fields, not {2 * columns}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError("waveform file holds no data")
    time = [r[0] for r in rows]
    return time, [[r[2 * k + 1] for r in rows] for k in range(columns)]


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction (linear interpolation)."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} after {after * 1e9:.3f} ns")


def integrate(time, values, t0, t1):
    """Trapezoidal integral of values over [t0, t1] (t0, t1 inside the record)."""
    if not time[0] <= t0 < t1 <= time[-1]:
        raise BenchError("integration interval outside the record")
    total = 0.0
    for k in range(1, len(time)):
        a, b = max(time[k - 1], t0), min(time[k], t1)
        if b <= a:
            continue
        span = time[k] - time[k - 1]
        va = values[k - 1] + (values[k] - values[k - 1]) * (a - time[k - 1]) / span
        vb = values[k - 1] + (values[k] - values[k - 1]) * (b - time[k - 1]) / span
        total += 0.5 * (va + vb) * (b - a)
    return total


def is_sample(seed):
    """True for a mismatch sample (SIGNOFF_SEED a whole number), False at a corner (empty); else ValueError."""
    if seed.strip() == "":
        return False
    if seed.strip().isdigit():
        return True
    raise ValueError(f"SIGNOFF_SEED = {seed!r} is neither empty nor a whole number")


def opposite(value, extremes):
    """The extremes on the other side of value (both for a value in the middle)."""
    low, high = extremes
    if value <= low:
        return [high]
    if value >= high:
        return [low]
    return [low, high]


def recal_moves(temp, vdd):
    """The moves that recalibration bounds, kept inside the range: -10 K (+10 K at the cold end) and +5 % supply
    (-5 % where +5 % leaves the range). Returns (temperature, supply) after each move."""
    low_t, high_t = TEMP_EXTREMES
    t = temp - RECAL_DT if temp - RECAL_DT >= low_t else temp + RECAL_DT
    v = vdd * (1 + RECAL_DV) if vdd * (1 + RECAL_DV) <= VDD_EXTREMES[1] + 1e-9 else vdd * (1 - RECAL_DV)
    if not (low_t <= t <= high_t and VDD_EXTREMES[0] - 1e-9 <= v <= VDD_EXTREMES[1] + 1e-9):
        raise ValueError(f"no move inside the range from {temp} C, {vdd} V")
    return t, v


# ---------------------------------------------------------------- ngspice session

class Session:
    """One ngspice process in pipe mode; commands end with a marker line so their output can be read."""

    def __init__(self, deck, folder):
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
        self.proc = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, env=env, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marker = 0
        self.log = open(Path(folder) / "offset_ngspice.log", "w")
        startup = self.command("echo started")
        for line in startup:
            if re.search(r"error|unable to open|could not find|undefined", line, re.I):
                raise BenchError(f"ngspice could not load the deck: {line.strip()}")

    def command(self, text):
        self.marker += 1
        end = f"@@end{self.marker}"
        self.proc.stdin.write(f"{text}\necho {end}\n")
        self.proc.stdin.flush()
        self.log.write(f">>> {text}\n")
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise BenchError(f"ngspice stopped (exit {self.proc.poll()}) during: {text.splitlines()[0]}")
            self.log.write(line)
            if line.strip() == end:
                return out
            out.append(line)

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except OSError:
            pass
        self.proc.wait()
        self.log.close()


def pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


class Bench:
    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder = Path(folder)
        self.vdd = vdd
        self.temp = temp
        self.code = MID_CODE
        self.runs = 0
        self.metastable = 0
        deck = self.folder / "offset.sp"
        stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            + "".join(f"osdi '{p}'\n" for p in osdi))
        v = f"{vdd:.6g}"
        lines = [
            "* offset bench deck, generated by benches/offset.py",
            f".include {header}",
            f".include {netlist}",
            f".include {stdcell}",
            f"vdd vdd 0 {v}",
            f"vsa vdda 0 {v}",
            f"vp sp 0 pwl(0 {v} 1n {v})",
            f"vn sn 0 pwl(0 {v} 1n {v})",
            f"rp sp spr {R_SOURCE:g}",
            f"rn sn snr {R_SOURCE:g}",
            f"rb sn sbr {R_SOURCE:g}",
            "vfl fl 0 pwl(0 1 1n 1)",
            "sp spr inp fl 0 swin",
            "sn snr inr fl 0 swin",
            "sb sbr inb fl 0 swin",
            ".model swin sw vt=0.5 vh=0.1 ron=1 roff=1e15",
            f"xcp inp 0 cparasitic c={C_BITLINE}",
            f"xcn inr 0 cparasitic c={C_BITLINE}",
            f"xcb inb 0 cparasitic c={C_BITLINE}",
            f"vsae saein 0 pwl(0 0 1n 0)",
            "xbsae sae saein vdd 0 sg13g2_buf_2",
            "vrd rds 0 0",
            "rrd rds rd 1k",
        ]
        for k in range(BITS):
            lines += [f"vt{k} ts{k} 0 0", f"rt{k} ts{k} t{k} 1k"]
        lines += [
            "xdut inp inr inb rd sae t5 t4 t3 t2 t1 t0 dec vdda 0 sense_amp",
            "xbdec decq dec vdd 0 sg13g2_buf_1",
            ".ic v(dec)=0",
            ".end",
        ]
        deck.write_text("\n".join(lines) + "\n")
        self.session = Session(deck, self.folder)
        self.run("option noinit")
        self.set_supply(vdd)
        self.set_code(MID_CODE)

    def run(self, text):
        out = self.session.command(text)
        for line in out:
            if re.search(r"error|timestep too small|aborted|singular", line, re.I):
                raise BenchError(f"ngspice: {line.strip()} (during {text.splitlines()[0]})")
        return out

    def set_supply(self, vdd):
        self.vdd = vdd
        self.run(f"alter vdd dc = {vdd:.6g}\nalter vsa dc = {vdd:.6g}")
        self.set_code(self.code)

    def set_temp(self, temp):
        self.temp = temp
        self.run(f"option temp = {temp:.6g}")

    def set_code(self, code):
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"code {code} out of range")
        self.code = code
        self.run("\n".join(f"alter vt{k} dc = {self.vdd if code >> k & 1 else 0:.6g}" for k in range(BITS)))

    def cm(self, count):
        return self.vdd - count * count_step(self.vdd)

    def decide(self, vd, count):
        """One decision at vd = V(INP) - V(INN) at count's common mode. A latch still resolving after T_EVAL
        (vd within a few uV of the trip point) gets one longer transient, then is read by the sign of ON - OP."""
        self.runs += 1
        bit = self._decide(vd, count, T_EVAL, final=False)
        if bit is None:
            self.metastable += 1
            bit = self._decide(vd, count, T_EVAL_LONG, final=True)
        return bit

    def _decide(self, vd, count, t_eval, final):
        vinp, vinn = input_levels(self.cm(count), vd)
        v = self.vdd
        t_end = T_SAE + t_eval
        self.run(f"alter @vp[pwl] = {pwl([(0, v), (T_IN0, v), (T_IN1, vinp), (t_end, vinp)])}\n"
                 f"alter @vn[pwl] = {pwl([(0, v), (T_IN0, v), (T_IN1, vinn), (t_end, vinn)])}\n"
                 f"alter @vsae[pwl] = {pwl([(0, 0), (T_SAE, 0), (T_SAE + 50e-12, v), (t_end, v)])}\n"
                 f"alter @vfl[pwl] = {pwl([(0, 1), (T_SAE - T_FLOAT, 1), (T_SAE - T_FLOAT + 10e-12, 0), (t_end, 0)])}")
        self.run(f"tran 10p {t_end:.6g}")
        out = self.run("let dd = v(dec)[length(time)-1]\nlet dop = v(xdut.op)[length(time)-1]\n"
                       "let don = v(xdut.on)[length(time)-1]\nprint dd\nprint dop\nprint don\ndestroy all")
        return decision(parse_values(out, ("dd", "dop", "don")), v, final)

    def offset(self, count, code=None, narrow=False):
        """Offset at a count's common mode: the narrow window first when asked, the wide one if it is outside."""
        if code is not None:
            self.set_code(code)
        decide = lambda vd: self.decide(vd, count)
        if narrow:
            try:
                w = NARROW_WINDOW_MV * 1e-3
                return bisect_offset(decide, -w, w, NARROW_STEPS)
            except OutsideWindow:
                pass
        w = WINDOW_MV * 1e-3
        return bisect_offset(decide, -w, w, SEARCH_STEPS)

    def sar(self):
        def at_code(code):
            self.set_code(code)
            return self.decide(0.0, 0)
        code = sar_search(at_code)
        self.set_code(code)
        return code

    def residual(self, counts=RES_COUNTS):
        return [self.offset(n, narrow=True) for n in counts]

    def timing_and_energy(self, offset, count=0):
        """Three decisions (DEC 0, 1, 0) at +-OVERDRIVE_MV around the offset at a count's common mode: the slower
        DEC edge after SAE (50 % to 50 %), and the SA supply's energy over the middle cycle (evaluation, reset)."""
        v = self.vdd
        cm = self.cm(count)
        period, high = T_SAE + T_EVAL + 2e-9, T_EVAL
        vds = [offset + OVERDRIVE_MV * 1e-3, offset - OVERDRIVE_MV * 1e-3, offset + OVERDRIVE_MV * 1e-3]
        inp, inn, sae, fl = [(0, v)], [(0, v)], [(0, 0)], [(0, 1)]
        for k, vd in enumerate(vds):
            start = k * period
            a, b = input_levels(cm, vd)
            inp += [(start + T_IN0, inp[-1][1]), (start + T_IN1, a)]
            inn += [(start + T_IN0, inn[-1][1]), (start + T_IN1, b)]
            sae += [(start + T_SAE, 0), (start + T_SAE + 50e-12, v), (start + T_SAE + high, v),
                    (start + T_SAE + high + 50e-12, 0)]
            fl += [(start + T_SAE - T_FLOAT, 1), (start + T_SAE - T_FLOAT + 10e-12, 0), (start + T_SAE + high, 0),
                   (start + T_SAE + high + 10e-12, 1)]
        t_end = len(vds) * period
        table = self.folder / "timing.dat"
        if table.exists():
            table.unlink()
        self.run(f"alter @vp[pwl] = {pwl(inp + [(t_end, inp[-1][1])])}\n"
                 f"alter @vn[pwl] = {pwl(inn + [(t_end, inn[-1][1])])}\n"
                 f"alter @vsae[pwl] = {pwl(sae + [(t_end, 0)])}\n"
                 f"alter @vfl[pwl] = {pwl(fl + [(t_end, 1)])}")
        self.run(f"tran 5p {t_end:.6g}")
        self.run(f"wrdata {table} v(sae) v(dec) i(vsa)\ndestroy all")
        time, (vsae, vdec, isa) = read_table(table, 3)
        times = []
        for k, rising in ((1, True), (2, False)):
            t_sae = crossing(time, vsae, v / 2, True, after=k * period)
            delay = crossing(time, vdec, v / 2, rising, after=t_sae) - t_sae
            if delay > high:
                raise BenchError(f"DEC did not change while SAE was high ({high * 1e9:.1f} ns) in cycle {k + 1}")
            times.append(delay)
        t1 = crossing(time, vsae, v / 2, True, after=period)
        t2 = crossing(time, vsae, v / 2, True, after=2 * period)
        energy = -integrate(time, isa, t1, t2) * v
        return max(times), energy


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        sample = is_sample(os.environ.get("SIGNOFF_SEED", ""))
    except (KeyError, ValueError) as error:
        print(f"offset bench: missing or bad environment: {error}", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not Path(path).is_file():
            print(f"offset bench: no file {path}", file=sys.stderr)
            return 2
    folder.mkdir(parents=True, exist_ok=True)
    bench = None
    try:
        bench = Bench(folder, header, netlist, vdd, temp)
        out = {}
        off32 = bench.offset(0, code=MID_CODE)
        out["pretrim_mv"] = off32 * 1e3
        if not sample:
            off0 = bench.offset(0, code=0)
            off63 = bench.offset(0, code=63)
            off0_low = bench.offset(REACH_COUNT, code=0)
            off63_low = bench.offset(REACH_COUNT, code=63)
            out["off_code0_mv"] = off0 * 1e3
            out["off_code63_mv"] = off63 * 1e3
            out["range_mv"] = trim_range(off0, off32, off63) * 1e3
            out["lsb_mv"] = (off63 - off0) / 63 * 1e3
            out["reach_ratio"] = reach_ratio(off0_low, off63_low, off0, off63)
        code = bench.sar()
        out["code"] = code
        res = bench.residual()
        for n, r in zip(RES_COUNTS, res):
            out[f"residual_count{n}_mv"] = r * 1e3
        out["residual_mv"] = worst_abs(res) * 1e3
        if not sample:
            t_dec, energy = bench.timing_and_energy(res[0], 0)
            out["t_decide_ps"] = t_dec * 1e12
            out["energy_fj"] = energy * 1e15
            t_dec15, _ = bench.timing_and_energy(res[RES_COUNTS.index(15)], 15)
            out["t_decide_count15_ps"] = t_dec15 * 1e12
        # code found here, kept after the moves that recalibration bounds (counts 0 and 15)
        t_move, v_move = recal_moves(temp, vdd)
        bench.set_temp(t_move)
        out["recal_temp_mv"] = worst_abs(bench.residual(DRIFT_COUNTS)) * 1e3
        bench.set_temp(temp)
        bench.set_supply(v_move)
        out["recal_vdd_mv"] = worst_abs(bench.residual(DRIFT_COUNTS)) * 1e3
        bench.set_supply(vdd)
        out["recal_residual_mv"] = max(out["recal_temp_mv"], out["recal_vdd_mv"])
        # code found here, used at the other temperature and supply extremes (counts 0 and 15)
        drift = {}
        try:
            for t in opposite(temp, TEMP_EXTREMES):
                bench.set_temp(t)
                drift.setdefault("drift_temp_mv", []).extend(bench.residual(DRIFT_COUNTS))
            bench.set_temp(temp)
            for v in opposite(vdd, VDD_EXTREMES):
                bench.set_supply(v)
                drift.setdefault("drift_vdd_mv", []).extend(bench.residual(DRIFT_COUNTS))
            bench.set_supply(vdd)
            for name, values in drift.items():
                out[name] = worst_abs(values) * 1e3
            out["drift_residual_mv"] = max(out["drift_temp_mv"], out["drift_vdd_mv"])
        except BenchError as error:
            # an extra figure: the run's own figures stand; say why this one is missing
            print(f"offset bench: drift_residual_mv not measured: {error}", file=sys.stderr)
            out["drift_measured"] = 0
        out["decisions"] = bench.runs
        out["slow_decisions"] = bench.metastable
    except BenchError as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            bench.session.close()
    for name, value in out.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
