#!/usr/bin/env python3
"""Design-table sweeps

Writes and runs the ngspice sweeps behind the design tables, and writes design/tables/*.csv.

Decks per corner (one ngspice process each, one thread, at most --jobs at a time):
  mos_<corner>   DC sweep of the gate (5 mV steps, 0 to VDD) of sg13_lv_nmos and sg13_lv_pmos at
                 |VDS| = VDD and VDD/2, W/L listed in GEOMS; saves the channel current and the model's gm,
                 gds and Cgg for every step.
  cell_<corner>  Operating points of bitcell half-circuits (read stack, stored-high node against the
                 access device at 0.55 VDD and at 0 V on the bitline), for the candidate sizes below.
  trip_<corner>  DC transfer curves of the cell inverters (pull-down and pull-up candidates).
  mc_<corner>_<pull-down>_<k>  Read stacks repeated MC_SAMPLES times with the kit's mismatch library
                 (fixed seed): the spread of the cell current, per pull-down candidate, a few access
                 candidates a deck.
  inv_<corner>   Transient of the kit inverter sg13g2_inv_1 (nmos 0.74/0.13, pmos 1.12/0.13) at fan-out
                 1, 2, 4, 8, and of a starved inverter whose pull-down is a copy of the cell's read stack.
  bitline_<corner>  The built leaves on the four bitlines of the column pair (cells/bitcell.sp x 32 with the
                 word lines low, cells/precharge.sp off, cells/write_driver.sp off, cells/sense_amp.sp in reset
                 with RD = 0, the column's wire estimates from column/gen_column.py): capacitance of BLB_C and
                 BLB_R by an AC run at 1 MHz with the bitline at VDD and at 0.55 VDD; and the built MIM alone.
  pulse_<corner> Transient of the built timing block (cells/timing.sp) from a clock edge through a kit buffer,
                 its WLEN driving 32 built row drivers (cells/wl_driver.sp, every row's input high, the worst
                 pattern), each word line loaded by two copies of the built access device (one turned on, one
                 with source and drain at VDD) and the column's word-line wire estimate: the word-line pulse
                 width and edges, and the row drivers' supply energy over the pulse.

The built sizes (design/built.py reads them from cells/*.sp) join the candidate lists below, so the tables
always hold the leaves as built; the bitline and pulse decks include the cell files themselves.

Usage: python3 design/sweep.py [--out design/tables] [--work design/build] [--jobs 2]
"""
import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import built  # noqa: E402
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "column"))
import gen_column  # noqa: E402  (the column's wire estimates)

# corner name: (model section, VDD in V, temperature in C); names as in the project's corner list
CORNERS = {
    "tt": ("tt", 1.2, 27.0),
    "ss_hot": ("ss", 1.0, 85.0),
    "ff_cold": ("ff", 1.32, -20.0),
    "sf_cold": ("sf", 1.0, -20.0),
    "fs_cold": ("fs", 1.32, -20.0),
}
# the kit's capacitor section per corner (the project's corner list: wcs at ss_hot, bcs at ff_cold)
CAP_SECTION = {"tt": "cap_typ", "ss_hot": "cap_wcs", "ff_cold": "cap_bcs", "sf_cold": "cap_typ",
               "fs_cold": "cap_typ"}
# and its resistor section (the sense amplifier's bias resistor is the kit's rhigh)
RES_SECTION = {"tt": "res_typ", "ss_hot": "res_wcs", "ff_cold": "res_bcs", "sf_cold": "res_typ",
               "fs_cold": "res_typ"}

# transistor geometries swept, (W um, L um), the same list for both types
BASE_GEOMS = ([(1.0, l) for l in (0.13, 0.2, 0.35, 0.5, 1.0, 2.0)]
              + [(0.15, l) for l in (0.13, 0.2, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)]
              + [(0.3, l) for l in (0.13, 0.5, 1.0, 2.0, 4.0, 8.0)]
              + [(0.74, 0.13), (1.12, 0.13)])            # the kit inverter's devices
VG_STEP = 0.005          # V, gate sweep step
CURVE_STEP = 0.05        # V, grid of the written curve table (W = 1 um only)
ICRIT_SQ = 100e-9        # A, constant-current threshold criterion is ICRIT_SQ * W / L
AC_FREQ = 1e6            # Hz, AC cross-check of the gate capacitance
GMID_LIMIT = 12.0        # 1/V, the sense amplifier pair's inversion limit from the plan

# the leaves as built (cells/*.sp); a missing or unreadable device stops the sweep here
BUILT = built.read_built()
B_ACCESS, B_PULLDOWN, B_PULLUP = (built.geom(BUILT[k]) for k in ("access", "pulldown", "pullup"))

# bitcell candidates (W um, L um), and the built sizes
ACCESS_CANDIDATES = [(0.15, 1.0), (0.15, 2.0), (0.15, 4.0), (0.15, 8.0), (0.2, 2.0), (0.2, 4.0),
                     (0.3, 1.0), (0.3, 2.0), (0.3, 4.0), (0.3, 8.0), (0.5, 2.0), (0.5, 4.0)]
PULLDOWN_CANDIDATES = [(0.3, 0.13), (0.5, 0.13)]
PULLUP_CANDIDATES = [(0.15, 0.13), (0.15, 0.35), (0.15, 0.5), (0.15, 1.0), (0.15, 2.0)]
ACCESS = sorted(set(ACCESS_CANDIDATES) | {B_ACCESS})
PULLDOWN = sorted(set(PULLDOWN_CANDIDATES) | {B_PULLDOWN})
PULLUP = sorted(set(PULLUP_CANDIDATES) | {B_PULLUP})
# with a pull-down that is not a candidate (the built one), only the access devices near the built one and
# the candidates that matched in earlier runs are priced: the Monte Carlo is the sweep's main cost
ACCESS_NEAR_BUILT = sorted({(0.15, 2.0), (0.15, 4.0), (0.2, 2.0), (0.2, 4.0), (0.3, 2.0), B_ACCESS})


def access_for(pd):
    """The access devices paired with pull-down pd in the read stacks, Monte Carlo and starved inverters."""
    return ACCESS if pd in PULLDOWN_CANDIDATES else ACCESS_NEAR_BUILT


PAIRS = [(a, d) for d in PULLDOWN for a in access_for(d)]
BLB_FRACTIONS = (1.0, 0.55)   # bitline at VDD (start) and at VDD - 0.45 VDD (largest allowed swing)
MC_SAMPLES = {"sf_cold": 400}  # samples per candidate; other corners use MC_DEFAULT
MC_DEFAULT = 100
MC_STACKS_PER_DECK = 1300  # ngspice's parse time grows faster than the deck: split the Monte Carlo
MC_SEED = {"tt": 101, "ss_hot": 102, "ff_cold": 103, "sf_cold": 104, "fs_cold": 105}

# transistor geometries swept: the base list, every cell candidate and every built device the report prices
# (one finger of each), the same list for both types
GEOMS = sorted(set(BASE_GEOMS + ACCESS + PULLDOWN + PULLUP)
               | {built.geom(BUILT[k]) for k in ("replica", "wl_nand_n", "wl_nand_p", "wl_nand_p_en",
                                              "wl_inv_n", "wl_inv_p")}
               | ({built.geom(BUILT["sa_pair"])} if BUILT["sa_pair"] else set()))
PULSE_STOP = 3.0e-9      # the pulse deck's clock rises at T_CLK; the word line must be low 0.3 ns before
T_CLK = 0.3e-9

FANOUTS = (1, 2, 4, 8)
TRAN_STOP = 7.5e-9
TRAN_MAX_STEP = 5e-12    # largest time step of the transients; 2 ps gave the same delays within 0.2 ps and
                         # edges within 0.7 ps (ss_hot), at 2.4 times the run time
T_IN_RISE = 0.3e-9       # source edges; the measured edges come through two kit inverters
T_IN_FALL = 5.3e-9

GENERATED = "# generated by design/sweep.py (make design-tables); do not edit"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("design/sweep.py: PDK_ROOT is not set (the kit's models are read under it)")
    lib = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    if not os.path.isfile(lib):
        raise SystemExit(f"kit model file not found: {lib} (check PDK_ROOT)")
    return root


def model_dir():
    return os.path.join(pdk_root(), "ihp-sg13g2", "libs.tech", "ngspice")


def mos_line(name, d, g, s, b, kind, w, l):
    """One kit MOS instance with the kit's own one-finger junction formula (z1 = 0.34 um) written out."""
    z1 = 0.34
    area = w * z1
    per = 2 * (w + z1)
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u "
            f"as={area:.4g}p ad={area:.4g}p ps={per:.4g}u pd={per:.4g}u")


def tag(w, l):
    return f"w{w:g}l{l:g}".replace(".", "p")


def header(corner, extra_lib=None, mismatch=False, cap=False):
    sec, vdd, temp = CORNERS[corner]
    lib = f"mos_{sec}_mismatch" if mismatch else f"mos_{sec}"
    lines = [f"* {corner}: {sec} {vdd} V {temp} C, written by design/sweep.py",
             f".lib {model_dir()}/models/cornerMOSlv.lib {lib}",
             f".temp {temp:g}",
             ".option method=gear reltol=1e-4"]
    if cap:
        lines.insert(2, f".lib {model_dir()}/models/cornerCAP.lib {CAP_SECTION[corner]}")
        lines.insert(3, f".lib {model_dir()}/models/cornerRES.lib {RES_SECTION[corner]}")
    if extra_lib:
        lines.append(f".include {extra_lib}")
    return lines, vdd


def cell_include(stem):
    path = os.path.join(ROOT, "cells", stem + ".sp")
    if not os.path.isfile(path):
        raise SystemExit(f"cell file not found: {path}")
    return f".include {path}"


def stdcell_lib():
    path = os.path.join(pdk_root(), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"kit standard cells not found: {path}")
    return path


def built_device_line(name, d, g, s, b, leaf):
    """A copy of a built device (its model, W, L, fingers and junction areas as in its cell) on other nodes."""
    dev = leaf["devices"][0]
    toks = dev["line"].split()
    return " ".join([name, d, g, s, b] + toks[5:])


# ---------------------------------------------------------------------------------------------------------
# deck writers: each returns (deck text, {output file: description})
# ---------------------------------------------------------------------------------------------------------

def wrdata_chunks(ctl, stem, vecs, size=40):
    """Append wrdata lines of at most size vectors each (short lines) to ctl; return the files they write."""
    outs = []
    for k in range(0, len(vecs), size):
        outs.append(f"{stem}_{k // size}.txt")
        ctl.append(f"wrdata {outs[-1]} " + " ".join(vecs[k:k + size]))
    return outs

def deck_mos(corner):
    lines, vdd = header(corner)
    lines += [f"VDD vdd 0 {vdd:g}", "VG g 0 0", "Egp gp 0 vdd g 1",
              f"VDA da 0 {vdd:g}", f"VDB db 0 {vdd / 2:g}", "VPA pa 0 0", f"VPB pb 0 {vdd / 2:g}"]
    saves = []
    for w, l in GEOMS:
        for side, dn, dp in (("a", "da", "pa"), ("b", "db", "pb")):
            nn = f"xn{side}{tag(w, l)}"
            np_ = f"xp{side}{tag(w, l)}"
            lines.append(mos_line(nn, dn, "g", "0", "0", "nmos", w, l))
            lines.append(mos_line(np_, dp, "gp", "vdd", "vdd", "pmos", w, l))
            for inst, kind in ((nn, "nmos"), (np_, "pmos")):
                for q in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd"):
                    saves.append(f"@n.{inst}.nsg13_lv_{kind}[{q}]")
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "save " + " ".join(saves) + " i(VG)", f"dc VG 0 {vdd:g} {VG_STEP:g}"]
    outs = wrdata_chunks(ctl, "mos", saves)
    # cross-check of the gate capacitance: AC current of the gate source at VG = VDD (it drives every nmos
    # gate; the pmos gates hang on a controlled source that draws nothing from it)
    ctl += [f"alter VG dc = {vdd:g}", "alter VG ac = 1", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
            f"let cg_ac = abs(imag(i(VG)))/(2*pi*{AC_FREQ:g})", "wrdata mos_ac.txt cg_ac", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", outs + ["mos_ac.txt"]


def deck_cell(corner):
    lines, vdd = header(corner)
    lines += [f"VDD vdd 0 {vdd:g}", "VIN vin 0 0"]
    curr, volt = [], []
    # read stacks: bitline source -> access (gate VDD) -> q -> pull-down (gate VDD) -> 0
    for (aw, al), (dw, dl) in PAIRS:
        for frac in BLB_FRACTIONS:
            k = f"r_{tag(aw, al)}_{tag(dw, dl)}_{int(frac * 100)}"
            lines.append(f"V{k} b{k} 0 {vdd * frac:.4g}")
            lines.append(mos_line(f"XA{k}", f"b{k}", "vdd", f"q{k}", "0", "nmos", aw, al))
            lines.append(mos_line(f"XD{k}", f"q{k}", "vdd", "0", "0", "nmos", dw, dl))
            curr.append(f"i(V{k})")
            volt.append(f"v(q{k})")
    # stored-high node: VDD -> pull-up (gate 0) -> q -> access (gate VDD) -> bitline at 0.55 VDD or 0
    for (aw, al) in ACCESS:
        for (uw, ul) in PULLUP:
            for case, frac in (("h", 0.55), ("w", 0.0)):
                k = f"{case}_{tag(aw, al)}_{tag(uw, ul)}"
                lines.append(f"V{k} b{k} 0 {vdd * frac:.4g}")
                lines.append(mos_line(f"XU{k}", f"q{k}", "0", "vdd", "vdd", "pmos", uw, ul))
                lines.append(mos_line(f"XA{k}", f"q{k}", "vdd", f"b{k}", "0", "nmos", aw, al))
                volt.append(f"v(q{k})")
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    outs = wrdata_chunks(ctl, "cellop", curr + volt)
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", outs


def deck_trip(corner):
    """DC transfer curves of the cell inverters (its own deck: a DC sweep solves every device in the deck)."""
    lines, vdd = header(corner)
    lines += [f"VDD vdd 0 {vdd:g}", "VIN vin 0 0"]
    trip = []
    for (dw, dl) in PULLDOWN:
        for (uw, ul) in PULLUP:
            k = f"t_{tag(dw, dl)}_{tag(uw, ul)}"
            lines.append(mos_line(f"XN{k}", f"o{k}", "vin", "0", "0", "nmos", dw, dl))
            lines.append(mos_line(f"XP{k}", f"o{k}", "vin", "vdd", "vdd", "pmos", uw, ul))
            trip.append(f"v(o{k})")
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           f"dc VIN 0 {vdd:g} 0.001", "wrdata celltrip.txt v(vin) " + " ".join(trip), ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", ["celltrip.txt"]


def mc_count(corner):
    return MC_SAMPLES.get(corner, MC_DEFAULT)


def mc_chunks(corner, pd):
    """The access devices paired with pd split into groups of at most MC_STACKS_PER_DECK stacks."""
    acc = access_for(pd)
    per = max(1, MC_STACKS_PER_DECK // mc_count(corner))
    return [acc[k:k + per] for k in range(0, len(acc), per)]


def deck_mc(corner, pd, chunk):
    """Mismatch stacks for the access devices of one chunk. The same seed in every deck of a corner, and
    the same instance order, gives each access device the same draws with either candidate pull-down."""
    lines, vdd = header(corner, mismatch=True)
    lines.insert(1, f".option seed={MC_SEED[corner]}")
    lines.append(f"VDD vdd 0 {vdd:g}")
    dw, dl = pd
    vecs = []
    for (aw, al) in mc_chunks(corner, pd)[chunk]:
        for s in range(mc_count(corner)):
            k = f"{tag(aw, al)}_{s}"
            lines.append(f"V{k} b{k} vdd 0")
            lines.append(mos_line(f"XA{k}", f"b{k}", "vdd", f"q{k}", "0", "nmos", aw, al))
            lines.append(mos_line(f"XD{k}", f"q{k}", "vdd", "0", "0", "nmos", dw, dl))
            vecs.append(f"i(V{k})")
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    outs = wrdata_chunks(ctl, "mc", vecs, 200)
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", outs


def deck_inv(corner):
    lines, vdd = header(corner, extra_lib=stdcell_lib())
    r0, r1 = T_IN_RISE, T_IN_FALL
    lines += [f"VDD vdd 0 {vdd:g}",
              f"VSRC src 0 PWL(0 0 {r0:g} 0 {r0 + 50e-12:g} {vdd:g} {r1:g} {vdd:g} {r1 + 50e-12:g} 0)",
              "* each chain has its own 1 kOhm from the source, so its input edge does not depend on how many",
              "* chains the deck holds"]
    saves = []
    for fo in FANOUTS:
        lines.append(f"RSRCf{fo} src inf{fo} 1k")
        lines.append(f"XS1f{fo} a1f{fo} inf{fo} vdd 0 sg13g2_inv_1")
        lines.append(f"XS2f{fo} a2f{fo} a1f{fo} vdd 0 sg13g2_inv_1")
        lines.append(f"XDUTf{fo} yf{fo} a2f{fo} vdd 0 sg13g2_inv_1")
        for j in range(fo):
            lines.append(f"XLf{fo}_{j} zf{fo}_{j} yf{fo} vdd 0 sg13g2_inv_1")
            lines.append(f"XMf{fo}_{j} mf{fo}_{j} zf{fo}_{j} vdd 0 sg13g2_inv_1")
        saves += [f"v(a2f{fo})", f"v(yf{fo})"]
    # starved inverters: kit-size pmos pull-up; pull-down = access copy (gate IN) over pull-down copy
    for (aw, al), (dw, dl) in PAIRS:
        k = tag(aw, al) + tag(dw, dl)
        lines.append(f"RSRCs{k} src ins{k} 1k")
        lines.append(f"XS1s{k} a1s{k} ins{k} vdd 0 sg13g2_inv_1")
        lines.append(f"XS2s{k} a2s{k} a1s{k} vdd 0 sg13g2_inv_1")
        lines.append(mos_line(f"XPs{k}", f"ys{k}", f"a2s{k}", "vdd", "vdd", "pmos", 1.12, 0.13))
        lines.append(mos_line(f"XAs{k}", f"ys{k}", f"a2s{k}", f"qs{k}", "0", "nmos", aw, al))
        lines.append(mos_line(f"XDs{k}", f"qs{k}", "vdd", "0", "0", "nmos", dw, dl))
        lines.append(f"XLs{k} zs{k} ys{k} vdd 0 sg13g2_inv_1")
        saves += [f"v(a2s{k})", f"v(ys{k})"]
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "save " + " ".join(saves), f"tran 1p {TRAN_STOP:g} 0 {TRAN_MAX_STEP:g}"]
    outs = wrdata_chunks(ctl, "inv", saves)
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", outs


def deck_bitline(corner):
    """The built leaves on the four bitlines of the column pair, word lines low, precharge and write drivers
    off, sense amplifier in reset with RD = 0 and mid trim code; AC capacitance of BLB_C and BLB_R at VDD and
    0.55 VDD, and of the built bitline MIM alone. Wires as column/gen_column.py estimates them."""
    lines, vdd = header(corner, cap=True)
    has_sa = BUILT["sa_pair"] is not None
    for stem in ("bitcell", "precharge", "write_driver") + (("sense_amp",) if has_sa else ()):
        lines.append(cell_include(stem))
    lines += [f"VDD vdd 0 {vdd:g}"] + [f"VB{n} {n} 0 {vdd:g}" for n in ("blc", "blbc", "blr", "blbr")]
    nodeset = []
    for col, bl, blb in (("c", "blc", "blbc"), ("r", "blr", "blbr")):
        for i in range(gen_column.ROWS):
            lines.append(f"XB{col}{i} 0 {bl} {blb} vdd 0 bitcell")
            q, qb = (vdd, 0.0) if i % 2 else (0.0, vdd)
            nodeset.append(f"v(xb{col}{i}.q)={q:g} v(xb{col}{i}.qb)={qb:g}")
        lines += [f"XPRE{col} vdd {bl} {blb} vdd 0 precharge",
                  f"XWRD{col} 0 0 {bl} {blb} vdd 0 write_driver",
                  f"XCB{col} {bl} 0 cparasitic c={gen_column.C_BL_GND:.2f}f",
                  f"XCBB{col} {blb} 0 cparasitic c={gen_column.C_BL_GND:.2f}f",
                  f"XCK{col} {bl} {blb} cparasitic c={gen_column.C_BL_BLB:.2f}f"]
    lines.append(f"XCCOL blbc blbr cparasitic c={gen_column.C_COL:.2f}f")
    if has_sa:
        lines.append("XSA blbc blbr blc 0 0 vdd 0 0 0 0 0 dec vdd 0 sense_amp")
    mim = BUILT["bl_mim"]["devices"][0]
    lines += ["VMIM mim 0 0", f"XMIM mim 0 cap_cmim w={mim['w_um']:g}u l={mim['l_um']:g}u"]
    lines += [".nodeset " + " ".join(nodeset[k:k + 4]) for k in range(0, len(nodeset), 4)]
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    outs = []
    for tagname, frac in (("hi", 1.0), ("lo", 0.55)):
        ctl += [f"alter VB{n} dc = {vdd * frac:.4g}" for n in ("blbc", "blbr")]
        for n in ("blbc", "blbr"):
            ctl += [f"alter VB{n} ac = 1", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                    f"let c_{n}_{tagname} = abs(imag(i(VB{n})))/(2*pi*{AC_FREQ:g})",
                    f"wrdata c_{n}_{tagname}.txt c_{n}_{tagname}", f"alter VB{n} ac = 0"]
            outs.append(f"c_{n}_{tagname}.txt")
    ctl += ["alter VMIM ac = 1", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
            f"let c_mim = abs(imag(i(VMIM)))/(2*pi*{AC_FREQ:g})", "wrdata c_mim.txt c_mim", ".endc", ".end"]
    outs.append("c_mim.txt")
    return "\n".join(lines + ctl) + "\n", outs


def deck_pulse(corner):
    """The built timing block from a clock edge (pulse source, 100 Ohm, kit buffer) with WLEN driving 32 built
    row drivers, every input high; each word line carries two copies of the built access device (one on:
    drain at VDD, source at 0; one off: source and drain at VDD) and the column's word-line wire estimate.
    The row drivers have their own supply, VWL, whose charge gives their energy over the pulse."""
    lines, vdd = header(corner, extra_lib=stdcell_lib(), cap=True)
    lines += [cell_include("timing"), cell_include("wl_driver")]
    acc = BUILT["access"]
    lines += [f"VDD vdd 0 {vdd:g}", f"VWL vddwl 0 {vdd:g}",
              f"VCLK clks 0 PULSE(0 {vdd:g} {T_CLK:g} 50p 50p 5n 10n)", "RCLK clks clkr 100",
              "XCKB clk clkr vdd 0 sg13g2_buf_2",
              "XTIM clk 0 pre_b wlen sae we vdd 0 timing",
              f"XCWLEN wlen 0 cparasitic c={gen_column.C_WLEN:.1f}f",
              f"XCSAE sae 0 cparasitic c={gen_column.C_SAE:.1f}f",
              f"XCPREB pre_b 0 cparasitic c={gen_column.C_PREB:.1f}f"]
    for i in range(2 * gen_column.ROWS):
        lines += [f"XWD{i} vdd wlen wl{i} vddwl 0 wl_driver",
                  built_device_line(f"XLN{i}", "vdd", f"wl{i}", "0", "0", acc),
                  built_device_line(f"XLF{i}", "vdd", f"wl{i}", "vdd", "0", acc),
                  f"XCW{i} wl{i} 0 cparasitic c={gen_column.C_WL:.2f}f"]
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "save v(wlen) v(wl0) i(VWL)", f"tran 1p {PULSE_STOP:g} 0 {TRAN_MAX_STEP:g}",
           "wrdata pulse.txt v(wlen) v(wl0) i(VWL)", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", ["pulse.txt"]


# ---------------------------------------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------------------------------------
ERROR_MARKS = ("error", "singular matrix", "timestep too small", "no convergence", "aborted")


def run_deck(workdir, name, text, outs, timeout=900):
    """Write the deck and a one-thread .spiceinit into workdir/name, run ngspice, return the read outputs.

    Raises RuntimeError when ngspice exits non-zero, prints an error, times out, or writes no output.
    """
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    for o in outs:
        p = os.path.join(d, o)
        if os.path.exists(p):
            os.remove(p)
    init = "set num_threads=1\n"
    # PSP (the second serves the kit's RF models) and the resistor model of rhigh
    for lib in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        osdi = os.path.join(model_dir(), "osdi", lib)
        if not os.path.isfile(osdi):
            raise RuntimeError(f"kit compiled model not found: {osdi}")
        init += f"osdi '{osdi}'\n"
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(init)
    with open(os.path.join(d, name + ".sp"), "w") as f:
        f.write(text)
    try:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, capture_output=True, text=True,
                           timeout=timeout)
    except FileNotFoundError:
        raise RuntimeError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice did not finish in {timeout} s") from None
    log = p.stdout + p.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines()
           if any(m in ln.lower() for m in ERROR_MARKS) and "reference value" not in ln.lower()]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed (rc {p.returncode}): " + "; ".join(bad[:5]))
    data = {}
    for o in outs:
        data.update(measure.read_wrdata(os.path.join(d, o)))
    return data


# ---------------------------------------------------------------------------------------------------------
# table rows from the outputs
# ---------------------------------------------------------------------------------------------------------
def mos_rows(corner, data):
    """Summary rows (one per corner, type, W, L, VDS) and W = 1 um curve rows at VDS = VDD/2."""
    _, vdd, _ = CORNERS[corner]
    vg = measure.column(data, "v-sweep")
    summary, curves = [], []
    cg_sum_vdd = 0.0
    for w, l in GEOMS:
        for side, vds in (("a", vdd), ("b", vdd / 2)):
            for kind, pre in (("nmos", "xn"), ("pmos", "xp")):
                inst = f"@n.{pre}{side}{tag(w, l)}.nsg13_lv_{kind}"
                ids = np.abs(measure.column(data, f"{inst}[ids]"))
                gm = measure.column(data, f"{inst}[gm]")
                gds = measure.column(data, f"{inst}[gds]")
                # total gate capacitance: PSP's intrinsic cgg plus its two overlap terms (equal to the AC
                # measure; the sweep checks the sum over the nmos devices against an AC run below)
                cgg = (measure.column(data, f"{inst}[cgg]") + measure.column(data, f"{inst}[cgsol]")
                       + measure.column(data, f"{inst}[cgdol]"))
                if kind == "nmos":
                    cg_sum_vdd += cgg[-1]
                gmid = measure.gm_over_id(vg, ids)
                # the numerical gm/ID against the model's own gm/ID, where the current is above 1 nA
                sel = (ids > 1e-9) & (vg > 2 * VG_STEP) & (vg < vdd - 2 * VG_STEP)
                dev = np.max(np.abs(gmid[sel] / (np.abs(gm[sel]) / ids[sel]) - 1.0)) * 100
                if dev > 2.0:
                    raise RuntimeError(f"{corner} {kind} {w}/{l}: numerical gm/ID is {dev:.1f} % off the "
                                       "model's gm/ID; the sweep is too coarse")
                try:
                    vg12 = measure.vg_at_gmid(vg, gmid, GMID_LIMIT)
                    idw12 = measure.interp_at(vg, ids, vg12) / w * 1e6
                except ValueError:
                    vg12, idw12 = float("nan"), float("nan")
                ft = np.abs(gm) / (2 * np.pi * cgg)
                summary.append(dict(
                    corner=corner, type=kind, w_um=w, l_um=l, vds_v=vds, vdd_v=vdd,
                    vth_cc_v=measure.vth_constant_current(vg, ids, ICRIT_SQ * w / l),
                    id_vdd_ua=ids[-1] * 1e6, idw_vdd_ua_um=ids[-1] / w * 1e6,
                    gmid_vdd_pv=gmid[-1], gmid_max_pv=float(np.max(gmid)),
                    gm_gds_vdd=abs(gm[-1]) / gds[-1],
                    cg_on_ff=cgg[-1] * 1e15, cg_off_ff=cgg[0] * 1e15,
                    cgdo_off_ff=measure.column(data, f"{inst}[cgdol]")[0] * 1e15,
                    cjd_ff=measure.column(data, f"{inst}[cjd]")[0] * 1e15,
                    qg_fc=measure.gate_charge(vg, cgg) * 1e15,
                    ft_vdd_ghz=ft[-1] / 1e9,
                    vg_gmid12_v=vg12, idw_gmid12_ua_um=idw12, gm_check_pct=dev))
                if w == 1.0 and side == "b":
                    every = int(round(CURVE_STEP / VG_STEP))
                    for k in range(0, len(vg), every):
                        if vg[k] < 0.2 - 1e-9:
                            continue
                        curves.append(dict(
                            corner=corner, type=kind, l_um=l, vds_v=vds, vg_v=vg[k],
                            id_ua=ids[k] * 1e6, gmid_pv=gmid[k], gm_gds=abs(gm[k]) / gds[k],
                            cg_ff=cgg[k] * 1e15, ft_ghz=ft[k] / 1e9))
    cg_ac = one(data, "cg_ac")
    if abs(cg_sum_vdd / cg_ac - 1) > 0.01:
        raise RuntimeError(f"{corner}: gate capacitance from the model's terms ({cg_sum_vdd * 1e15:.2f} fF) "
                           f"differs from the AC measure ({cg_ac * 1e15:.2f} fF) by more than 1 %")
    return summary, curves


def one(data, name):
    v = measure.column(data, name)
    if len(v) != 1:
        raise RuntimeError(f"{name}: expected one operating point, got {len(v)} values")
    return float(v[0])


def cell_rows(corner, data):
    _, vdd, _ = CORNERS[corner]
    read, hold, trip = [], [], []
    for (aw, al), (dw, dl) in PAIRS:
        for frac in BLB_FRACTIONS:
            k = f"r_{tag(aw, al)}_{tag(dw, dl)}_{int(frac * 100)}"
            read.append(dict(corner=corner, vdd_v=vdd, acc_w_um=aw, acc_l_um=al, pd_w_um=dw, pd_l_um=dl,
                             vblb_v=vdd * frac, i_cell_ua=abs(one(data, f"i(v{k})")) * 1e6,
                             v_q_mv=one(data, f"v(q{k})") * 1e3))
    for (aw, al) in ACCESS:
        for (uw, ul) in PULLUP:
            row = dict(corner=corner, vdd_v=vdd, acc_w_um=aw, acc_l_um=al, pu_w_um=uw, pu_l_um=ul)
            row["v_high_at_055_v"] = one(data, f"v(qh_{tag(aw, al)}_{tag(uw, ul)})")
            row["v_high_at_0_v"] = one(data, f"v(qw_{tag(aw, al)}_{tag(uw, ul)})")
            hold.append(row)
    vin = measure.column(data, "v(vin)")
    for (dw, dl) in PULLDOWN:
        for (uw, ul) in PULLUP:
            vo = measure.column(data, f"v(ot_{tag(dw, dl)}_{tag(uw, ul)})")
            vt = measure.first_crossing(vin, vo - vin, 0.0, "fall")
            trip.append(dict(corner=corner, vdd_v=vdd, pd_w_um=dw, pd_l_um=dl, pu_w_um=uw, pu_l_um=ul,
                             v_trip_v=vt))
    return read, hold, trip


def mc_rows(corner, pd, data):
    rows = []
    n = mc_count(corner)
    for (aw, al) in access_for(pd):  # data holds every chunk's outputs
        s = np.array([abs(one(data, f"i(v{tag(aw, al)}_{j})")) for j in range(n)])
        rows.append(dict(corner=corner, acc_w_um=aw, acc_l_um=al, pd_w_um=pd[0], pd_l_um=pd[1],
                         samples=n, seed=MC_SEED[corner], mean_ua=float(np.mean(s)) * 1e6,
                         sigma_rel_pct=measure.relative_sigma(s) * 100))
    return rows


def inv_rows(corner, data):
    _, vdd, _ = CORNERS[corner]
    t = measure.column(data, "time")
    rows, starved = [], []
    mid = T_IN_FALL          # the input's falling edge starts here; rising-edge crossings come before it
    for fo in FANOUTS:
        vi, vo = measure.column(data, f"v(a2f{fo})"), measure.column(data, f"v(yf{fo})")
        tphl = measure.delay(t, vi, vo, vdd, "rise", "fall", after=0.0, before=mid)
        tplh = measure.delay(t, vi, vo, vdd, "fall", "rise", after=mid, before=TRAN_STOP)
        tf = measure.transition(t, vo, vdd, "fall", after=0.0)
        tr = measure.transition(t, vo, vdd, "rise", after=mid)
        rows.append(dict(corner=corner, vdd_v=vdd, fanout=fo, tphl_ps=tphl * 1e12, tplh_ps=tplh * 1e12,
                         tp_ps=0.5 * (tphl + tplh) * 1e12, tfall_ps=tf * 1e12, trise_ps=tr * 1e12))
    for (aw, al), (dw, dl) in PAIRS:
        k = tag(aw, al) + tag(dw, dl)
        vi, vo = measure.column(data, f"v(a2s{k})"), measure.column(data, f"v(ys{k})")
        starved.append(dict(corner=corner, vdd_v=vdd, acc_w_um=aw, acc_l_um=al, pd_w_um=dw, pd_l_um=dl,
                            t_fall_ps=measure.delay(t, vi, vo, vdd, "rise", "fall", after=0.0,
                                                    before=mid) * 1e12,
                            t_rise_ps=measure.delay(t, vi, vo, vdd, "fall", "rise", after=mid,
                                                    before=TRAN_STOP) * 1e12))
    return rows, starved


def bitline_rows(corner, data):
    _, vdd, _ = CORNERS[corner]
    row = dict(corner=corner, vdd_v=vdd)
    for n in ("blbc", "blbr"):
        for tagname, frac in (("hi", "vdd"), ("lo", "055")):
            row[f"c_{n}_{frac}_ff"] = one(data, f"c_{n}_{tagname}") * 1e15
    row["c_mim_ff"] = one(data, "c_mim") * 1e15
    row["sa_included"] = 1.0 if BUILT["sa_pair"] is not None else 0.0
    row["cells_sha"] = "s" + built.cells_fingerprint()
    return [row]


def pulse_rows(corner, data):
    _, vdd, _ = CORNERS[corner]
    t = measure.column(data, "time")
    wlen, wl0 = (measure.column(data, f"v({n})") for n in ("wlen", "wl0"))
    t_on, t_off = measure.pulse(t, wl0, vdd, after=T_CLK)
    e_on, e_off = measure.pulse(t, wlen, vdd, after=T_CLK)
    if t_off > PULSE_STOP - 0.3e-9:
        raise RuntimeError(f"pulse_{corner}: the word line falls at {t_off:.3g} s, too near the end of the run")
    e_drv = -measure.integral(t, measure.column(data, "i(vwl)")) * vdd
    if e_drv <= 0:
        raise RuntimeError(f"pulse_{corner}: the row drivers' supply delivered no charge")
    return [dict(corner=corner, vdd_v=vdd, t_wl_ps=(t_off - t_on) * 1e12, t_wlen_ps=(e_off - e_on) * 1e12,
                 wl_rise_ps=measure.transition(t, wl0, vdd, "rise", after=T_CLK) * 1e12,
                 wl_fall_ps=measure.transition(t, wl0, vdd, "fall", after=t_on) * 1e12,
                 clk_to_wl_ps=(t_on - T_CLK) * 1e12,
                 e_drivers_fj=e_drv * 1e15, rows=2 * gen_column.ROWS,
                 cells_sha="s" + built.cells_fingerprint())]


def write_csv(path, rows, note):
    if not rows:
        raise RuntimeError(f"{path}: no rows")
    keys = list(rows[0].keys())
    with open(path, "w", newline="") as f:
        f.write(GENERATED + "\n")
        f.write(f"# {note}\n")
        wr = csv.writer(f, lineterminator="\n")
        wr.writerow(keys)
        for r in rows:
            wr.writerow([f"{r[k]:.5g}" if isinstance(r[k], float) else r[k] for k in keys])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join("design", "tables"))
    ap.add_argument("--work", default=os.path.join("design", "build"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 2:
        raise SystemExit("--jobs must be 1 or 2 (the machine is shared)")
    corners = a.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            raise SystemExit(f"unknown corner {c}")
    os.makedirs(a.out, exist_ok=True)
    jobs = []
    for c in corners:
        # longest first, so two workers finish together
        jobs += [(f"mc_{c}_{tag(*pd)}_{k}", lambda c=c, pd=pd, k=k: deck_mc(c, pd, k), c)
                 for pd in PULLDOWN for k in range(len(mc_chunks(c, pd)))]
        jobs += [(f"inv_{c}", lambda c=c: deck_inv(c), c), (f"pulse_{c}", lambda c=c: deck_pulse(c), c),
                 (f"mos_{c}", lambda c=c: deck_mos(c), c), (f"cell_{c}", lambda c=c: deck_cell(c), c),
                 (f"trip_{c}", lambda c=c: deck_trip(c), c),
                 (f"bitline_{c}", lambda c=c: deck_bitline(c), c)]
    # longest first (the sf_cold Monte Carlo, then the others), so two workers finish together
    order = ("mc_sf", "inv_", "mc_", "pulse_", "cell_")
    jobs.sort(key=lambda j: next((k for k, p in enumerate(order) if j[0].startswith(p)), len(order)))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {}
        for name, fn, c in jobs:
            text, outs = fn()
            futs[ex.submit(run_deck, a.work, name, text, outs)] = (name, c)
        for fu in concurrent.futures.as_completed(futs):
            name, c = futs[fu]
            results[name] = fu.result()
            print(f"ran {name}", flush=True)
    tables = {k: [] for k in ("mos_summary", "mos_curves", "cell_read", "cell_hold", "cell_trip",
                              "cell_mismatch", "inv_delay", "starved_delay", "bitline", "pulse")}
    for c in corners:
        s, cu = mos_rows(c, results[f"mos_{c}"])
        tables["mos_summary"] += s
        tables["mos_curves"] += cu
        r, h, t = cell_rows(c, {**results[f"cell_{c}"], **results[f"trip_{c}"]})
        tables["cell_read"] += r
        tables["cell_hold"] += h
        tables["cell_trip"] += t
        for pd in PULLDOWN:
            merged = {}
            for k in range(len(mc_chunks(c, pd))):
                merged.update(results[f"mc_{c}_{tag(*pd)}_{k}"])
            tables["cell_mismatch"] += mc_rows(c, pd, merged)
        iv, st = inv_rows(c, results[f"inv_{c}"])
        tables["inv_delay"] += iv
        tables["starved_delay"] += st
        tables["bitline"] += bitline_rows(c, results[f"bitline_{c}"])
        tables["pulse"] += pulse_rows(c, results[f"pulse_{c}"])
    notes = {
        "mos_summary": "sg13_lv MOS, gate swept 0..VDD in 5 mV at |VDS| = vds_v, source and bulk at the rail; "
                       "*_vdd = at |VGS| = VDD; vth_cc = constant current 100 nA x W/L; gmid from d ln|ID|/dVG; "
                       "gm_check_pct = largest gap to the model's gm/ID above 1 nA; cg = total gate capacitance "
                       "(intrinsic + overlaps, checked against AC), cg_off at VGS = 0; cgdo_off = gate-drain overlap "
                       "at VGS = 0; cjd = drain junction at |VDS| = vds_v; qg = gate charge 0..VDD; "
                       "ft = gm/(2 pi cg); *_gmid12 = where gm/ID falls to 12 /V",
        "mos_curves": "W = 1 um, |VDS| = VDD/2, 50 mV grid of the 5 mV sweep",
        "cell_read": "read stack: bitline at vblb_v -> access (gate VDD) -> q -> pull-down (gate VDD) -> 0",
        "cell_hold": "stored-high node q: VDD -> pull-up (gate 0) -> q -> access (gate VDD) -> bitline at "
                     "0.55 VDD (v_high_at_055) or 0 V (v_high_at_0, a write)",
        "cell_trip": "cell inverter (pull-down, pull-up): input where output = input",
        "cell_mismatch": "read stack at bitline = VDD, kit mismatch library (mos_<c>_mismatch), "
                         "samples independent copies, ngspice .option seed",
        "inv_delay": "kit sg13g2_inv_1 driving fanout inv_1 loads (each loaded by one inv_1), input through "
                     "two inv_1 from a 50 ps source edge; delays at 50 %, transitions 10-90 %",
        "starved_delay": "inverter: pmos 1.12/0.13 pull-up, access copy (gate IN) over pull-down copy (gate "
                         "VDD), loaded by one sg13g2_inv_1; t_fall = IN rise to OUT fall at 50 %",
        "bitline": "built leaves on the column pair's bitlines (32 bitcells, word lines low; precharge and write "
                   "drivers off; sense_amp in reset, RD = 0, mid code when sa_included = 1) and column/gen_column.py's "
                   "wire estimates: capacitance of BLB_C and BLB_R (AC, 1 MHz) with both at VDD and at 0.55 VDD; "
                   "c_mim = the built bitline MIM alone; cells_sha = hash of the cells' netlist lines used",
        "pulse": "built timing block from a clock edge, WLEN into 32 built row drivers (all inputs high), each "
                 "word line loaded by two built access copies and the wire estimate: t_wl = word-line pulse at "
                 "50 %, edges 10-90 %, clk_to_wl from the clock source's edge start, e_drivers = the 32 row "
                 "drivers' supply energy over the run; cells_sha as in bitline",
    }
    for k, rows in tables.items():
        write_csv(os.path.join(a.out, k + ".csv"), rows, notes[k])
        print(f"wrote {os.path.join(a.out, k + '.csv')} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
