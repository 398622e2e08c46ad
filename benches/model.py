#!/usr/bin/env python3
"""Model bench of the column (a signoff command bench).

At the run's corner, block simulations give the model's parameters (model/macsum_model.sv):
- cells: the timing block drives WLEN into 32 word-line drivers, as in the column (the column's own WLEN, SAE,
  PRE_B and word-line wire loads, read from column/column.sp); 15 fired cells storing 1 and 15 storing 0 sit on
  bitlines held at VDD - k * v_step. Each held source's charge from CLK rise to SAE rise over the word line's
  50 % width t_wl is the cell's current at that bitline level: i_one (pulls its bitline down), i_zero (a fired
  zero cell feeding its bitline).
- capacitance: five copies of the column (column/column.sp with its four bitlines brought out as ports), no row
  fired; one copy is the reference, each other one gets current pulses over the word-line window (PATTERNS: both
  BLB together, both BLB with one count more on BLB_C and one less on BLB_R, BL_C, BL_R). The bitlines' moves at
  SAE rise against the reference's give the 4 x 4 response matrix, whose inverse is the capacitance matrix c_ab
  (a, b: 0 BLB_C, 1 BL_C, 2 BLB_R, 3 BL_R). The copies' first cycle is a compute with no row fired (set w0:
  c_ab, dv0_a_mv), or a write that pulls BLB_C (w1), BLB_R (w2) or both (w3) to ground (c_wN_ab, dv0_wN_a_mv):
  such a write kicks the sense amplifier's common source, which is still settling at the next compute. Four
  decks, two ngspice processes at a time.
- sense amplifier (benches/offset.py's bench, nominal devices): offset at code 32 and count 0, trim step from
  codes 0 and 63, and the offset's move from count 0 to count 15 at code 32.
It writes the parameter file, runs the model in Icarus for counts 0..16 as the step deck runs them (compute column:
x all ones, one more weight 1 per count; reference: all ones, R = therm(count)), runs the step deck
(benches/step.sp) on the transistors, and prints bl_error_mv, the worst |model - transistors| of BLB_C and BLB_R at
sense time over counts 0..16, with the per-count figures beside it.

Exit status 1 when a simulation fails or its output cannot be read, 2 for a missing environment or file.
Environment (signoff): SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_CORNER.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

ROWS = 16
N_V = 15                 # points of the current tables
V_SPAN = 0.6             # tables reach down to VDD (1 - V_SPAN): BL_C falls by 16 counts on its smaller load
N_WL = 32                # word-line drivers on WLEN, as in the column
T_CLK_RISE = 2e-9        # cell and capacitance decks: CLK low (precharge) first, then two cycles of the step
T_CLK_HIGH = 4e-9        # deck's 8 ns clock; figures come from the second (the timing block's nodes then start
T_PERIOD = 8e-9          # from a cycle, as in every bench; the first cycle's pulse was 5 % shorter)
T_END = T_CLK_RISE + T_PERIOD + T_CLK_HIGH
INJECT_COUNTS = 8        # capacitance deck: charge of about 8 cells' pulses (q)
DIFF_COUNTS = 1          # and one cell's more on BLB_C, one less on BLB_R, in the differential copy
# Charge out of (BLB_C, BL_C, BLB_R, BL_R) in copies 1 to 4, in units of q. The BLB pair moves together, as in a
# compute near its decision: the sense amplifier's input pair shares one source, which follows the pair's
# common mode but not one input alone (8 counts out of both BLB read 1.4 % more drop than the two copies with
# one each, scratch run at tt), so one BLB alone would give the wrong capacitance for a common-mode move.
PATTERNS = ((1, 0, 1, 0),
            (1 + DIFF_COUNTS / INJECT_COUNTS, 0, 1 - DIFF_COUNTS / INJECT_COUNTS, 0),
            (0, 1, 0, 0),
            (0, 0, 0, 1))
T_INPUT = 0.53e-9        # inputs change this long after CLK fall, as in the step deck
WRITES = {1: (1, 0), 2: (0, 1), 3: (1, 1)}   # history w: (DC, DR) of the write before the compute
NODES = ("blbc", "blc", "blbr", "blr")
SA_COUNT = 15            # the sense amplifier's common-mode move: count 15 against count 0
MODEL_SRC = ROOT / "model" / "macsum_model.sv"
MODEL_TB = ROOT / "model" / "tb_counts.sv"


class BenchError(RuntimeError):
    """A simulation failed or gave output that cannot be read: the run must fail."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|singular matrix|no such vector|"
                        r"failed|cannot|can't|could not|undefined", re.I)


# ---------------------------------------------------------------- pure arithmetic (tests/test_model.py)

def v_step(vdd):
    """Spacing of the current tables' bitline levels (V)."""
    return V_SPAN * vdd / (N_V - 1)


def parse_values(lines, names):
    """Values of 'name = number' lines for the given names (case-insensitive); ngspice error lines, a repeated
    name or a missing one raise BenchError."""
    found = {}
    wanted = {n.lower() for n in names}
    for line in lines:
        text = line.strip()
        if ERROR_LINE.search(text):
            raise BenchError(f"ngspice: {text}")
        match = re.fullmatch(rf"([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?", text)
        if match and match.group(1).lower() in wanted:
            key = match.group(1).lower()
            if key in found:
                raise BenchError(f"{key} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{key} is not finite")
            found[key] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def step_count_values(values):
    """The step deck's sense-time bitlines by count: vc_n<2k+1>, vr_n<2k+1> are count k (one write cycle between
    counts). Returns {k: (vc, vr)} for k = 0..16."""
    return {k: (values[f"vc_n{2 * k + 1}"], values[f"vr_n{2 * k + 1}"]) for k in range(ROWS + 1)}


def step_names():
    return [f"{p}_n{2 * k + 1}" for k in range(ROWS + 1) for p in ("vc", "vr")]


def worst_error(model, transistors):
    """Worst |model - transistors| over every count and both bitlines; returns (error, count). Both dicts map
    count -> (vc, vr); they must hold the same counts."""
    if not model or set(model) != set(transistors):
        raise BenchError("model and transistors hold different counts")
    worst, at = -1.0, None
    for k in sorted(model):
        for a, b in zip(model[k], transistors[k]):
            if not (math.isfinite(a) and math.isfinite(b)):
                raise BenchError(f"count {k}: a value is not finite")
            if abs(a - b) > worst:
                worst, at = abs(a - b), k
    return worst, at


def capacitance_matrix(moves, charge, patterns=None):
    """Capacitance matrix from the bitlines' moves: moves[j][i] is node i's move (V, negative for a drop) in copy
    j, where charge * patterns[j][b] (C) is drawn out of node b (patterns: the identity when None). The response
    matrix K, with K P = -M (P[b][j] = charge * patterns[j][b], M[i][j] = moves[j][i]), is the inverse of the
    capacitance matrix."""
    import numpy as np
    p = charge * (np.eye(4) if patterns is None else np.array(patterns, dtype=float).T)
    if p.shape != (4, 4) or abs(np.linalg.det(p / charge)) < 1e-9:
        raise BenchError("the injection patterns are not four independent ones")
    k = -np.array(moves, dtype=float).T @ np.linalg.inv(p)
    if k.shape != (4, 4) or not np.all(np.isfinite(k)):
        raise BenchError("response matrix is not 4 x 4 finite")
    if np.any(np.diag(k) <= 0):
        raise BenchError("a bitline did not drop when charge was drawn out of it")
    c = np.linalg.inv(k)
    return 0.5 * (c + c.T)


def sa_figures(off32, off0, off63, off32_count):
    """Sense-amplifier parameters: nominal offset at code 32, trim step per code, move from count 0 to count
    SA_COUNT at code 32 (all V)."""
    if off63 == off0:
        raise BenchError("the trim has no reach")
    return {"offset": off32, "lsb": (off63 - off0) / 63.0, "shift": off32_count - off32}


def write_params(path, params, header):
    """Parameter file: a comment header, then 'name = value' lines in the order given."""
    lines = [f"# {h}" for h in header]
    for name, value in params.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not math.isfinite(value):
            raise BenchError(f"bad parameter {name} = {value}")
        lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_model_counts(lines):
    """The count bench's lines 'count K vc V vr V' -> {K: (vc, vr)}; every count 0..16 exactly once."""
    out = {}
    for line in lines:
        match = re.fullmatch(rf"count (\d+) vc ({NUMBER}) vr ({NUMBER})", line.strip())
        if match:
            k = int(match.group(1))
            if k in out:
                raise BenchError(f"model printed count {k} twice")
            out[k] = (float(match.group(2)), float(match.group(3)))
    if sorted(out) != list(range(ROWS + 1)):
        raise BenchError(f"model printed counts {sorted(out)}, not 0..{ROWS}")
    return out


def column_wire_loads(text):
    """The column's wire loads (fF) on WLEN, SAE, PRE_B and one word line, from column/column.sp."""
    loads = {}
    for name, pattern in (("wlen", r"^XCWLEN WLEN VSS cparasitic c=({n})f$"),
                          ("sae", r"^XCSAE SAE VSS cparasitic c=({n})f$"),
                          ("pre_b", r"^XCPREB PRE_B VSS cparasitic c=({n})f$"),
                          ("wl", r"^XCWLC0 WLC0 VSS cparasitic c=({n})f$")):
        match = re.search(pattern.format(n=NUMBER), text, re.M)
        if not match:
            raise BenchError(f"column/column.sp has no wire load for {name}")
        loads[name] = float(match.group(1))
    return loads


def probe_column(text):
    """column/column.sp as subcircuit column_probe, with BLC BLBC BLR BLBR added to its ports."""
    match = re.search(r"^\.subckt column (.*)$", text, re.M)
    if not match or ".ends column" not in text:
        raise BenchError("column/column.sp has no subcircuit column")
    body = text[match.start():text.index(".ends column") + len(".ends column")]
    body = body.replace(match.group(0), f".subckt column_probe {match.group(1)} BLC BLBC BLR BLBR", 1)
    return body.replace(".ends column", ".ends column_probe")


# ---------------------------------------------------------------- ngspice

def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = sorted((Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no compiled models under $PDK_ROOT")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + "".join(f"osdi '{p}'\n" for p in osdi))


def run_ngspice(folder, name, text):
    """Runs one deck in batch mode in folder; returns its output lines. A non-zero exit or an error line fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    lines = log.replace("\r", "\n").splitlines()
    if proc.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited {proc.returncode} (see {name}.log)")
    for line in lines:
        if re.search(r"^\s*error|timestep too small|singular matrix", line, re.I):
            raise BenchError(f"ngspice {name}.sp: {line.strip()}")
    return lines


def clock_lines():
    return [
        f"VCLK clks 0 PULSE(0 {{vdd}} {T_CLK_RISE:g} 50p 50p {T_CLK_HIGH - 50e-12:g} {T_PERIOD:g})",
        "RCLK clks clkr 100",
        "XCKB clk clkr vdd 0 sg13g2_buf_2",
        "XTHI hi vdd 0 sg13g2_tiehi",
        "XTLO lo vdd 0 sg13g2_tielo",
    ]


def cell_deck(header, netlist, vdd, loads):
    """Cells on held bitlines under the timing block's word-line pulse (see the module's docstring)."""
    step = v_step(vdd)
    lines = ["* model bench: cell charge per word-line pulse at held bitline levels (benches/model.py)",
             f".include {header}", f".include {netlist}", "VDD vdd 0 {vdd}"] + clock_lines()
    lines += ["XTIM clk lo pre_b wlen sae we vdd 0 timing",
              "XPC0 pre_b vdd vdd vdd 0 precharge", "XPC1 pre_b vdd vdd vdd 0 precharge",
              "XSA vdd vdd vdd lo sae hi lo lo lo lo lo dec vdd 0 sense_amp",
              "XDECL decl dec vdd 0 sg13g2_buf_1",
              f"XCWLEN wlen 0 cparasitic c={loads['wlen']}f",
              f"XCSAE sae 0 cparasitic c={loads['sae']}f",
              f"XCPREB pre_b 0 cparasitic c={loads['pre_b']}f"]
    ics = []
    for r in range(N_WL):
        fired = r < 2 * N_V
        # row inputs from kit inverters, as the logic drives them (a tie cell's weak output let the NAND's input
        # bounce, and the pulse came out 2 % shorter)
        lines.append(f"XIN{r} in{r} {'lo' if fired else 'hi'} vdd 0 sg13g2_inv_1")
        lines.append(f"XWD{r} in{r} wlen wl{r} vdd 0 wl_driver")
        lines.append(f"XCWL{r} wl{r} 0 cparasitic c={loads['wl']}f")
        if fired:
            k = r % N_V
            lines.append(f"VH{r} bh{r} 0 {vdd - k * step:.6f}")
            lines.append(f"XB{r} wl{r} vdd bh{r} vdd 0 bitcell")
            one = r < N_V
            ics.append(f"v(xb{r}.q)={vdd if one else 0} v(xb{r}.qb)={0 if one else vdd}")
        else:
            lines.append(f"XB{r} wl{r} vdd vdd vdd 0 bitcell")
            ics.append(f"v(xb{r}.q)=0 v(xb{r}.qb)={vdd}")
    for j in range(0, len(ics), 4):
        lines.append(".ic " + " ".join(ics[j:j + 4]))
    c = [".control", "set num_threads=1", f"tran 5p {T_END:g}", "let vh = v(vdd)[0] / 2",
         "meas tran tck when v(clk)=vh rise=2",
         "meas tran tsae when v(sae)=vh rise=2",
         "meas tran twl_on when v(wl0)=vh rise=2",
         "meas tran twl_off when v(wl0)=vh fall=2",
         "let t_wl = twl_off - twl_on", "print t_wl"]
    for r in range(2 * N_V):
        c.append(f"meas tran q{r} integ i(vh{r}) from=tck to=tsae")
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n"


def cell_params(values, vdd):
    """i_one_k, i_zero_k (uA) and t_wl (s) from the cell deck's figures."""
    t_wl = values["t_wl"]
    if not 0 < t_wl < T_CLK_HIGH:
        raise BenchError(f"word-line pulse of {t_wl} s")
    out = {}
    for k in range(N_V):
        out[f"i_one_{k}"] = -values[f"q{k}"] / t_wl * 1e6
        out[f"i_zero_{k}"] = values[f"q{N_V + k}"] / t_wl * 1e6
    if out["i_one_0"] <= 0:
        raise BenchError("a fired one cell does not pull its bitline down")
    return t_wl, out


def cap_deck(header, netlist, column_text, vdd, t_on, t_off, current, write=None):
    """Five column copies, a current pulse out of one bitline in each of four (see the module's docstring). With
    write = (DC, DR), the first cycle is a write of that data (WR from a kit inverter, falling T_INPUT after CLK
    fall), else a compute with no row fired."""
    lines = ["* model bench: bitline capacitance matrix (benches/model.py)",
             f".include {header}", f".include {netlist}", probe_column(column_text),
             "VDD vdd 0 {vdd}"] + clock_lines()
    if write is None:
        ports = "lo lo lo"
    else:
        t_wr = T_CLK_RISE + T_CLK_HIGH + T_INPUT
        lines += [f"VS_wr s_wr 0 PWL(0 0 {t_wr:.6g} 0 {t_wr + 0.1e-9:.6g} {{vdd}})",
                  "RS_wr s_wr g_wr 1k", "XI_wr wr g_wr vdd 0 sg13g2_inv_1"]
        ports = "wr " + " ".join("hi" if bit else "lo" for bit in write)
    for j in range(5):
        rows = " ".join(f"in{j}_{r}" for r in range(32))
        lines += [f"XIN{j}_{r} in{j}_{r} hi vdd 0 sg13g2_inv_1" for r in range(32)]
        lines.append(f"XCOL{j} {rows} clk {ports} lo hi lo lo lo lo lo dec{j} vdd 0 "
                     f"blc{j} blbc{j} blr{j} blbr{j} column_probe")
        lines.append(f"XDECL{j} decl{j} dec{j} vdd 0 sg13g2_buf_1")
    for j, pattern in enumerate(PATTERNS, start=1):
        for node, weight in zip(NODES, pattern):
            if weight:
                lines.append(f"IINJ{j}_{node} {node}{j} 0 PULSE(0 {current * weight:.6g} {t_on:.6g} 20p 20p "
                             f"{t_off - t_on - 20e-12:.6g} 1)")
    c = [".control", "set num_threads=1", f"tran 5p {T_END:g}", "let vh = v(vdd)[0] / 2"]
    rise = 2 if write is None else 1          # a write does not raise SAE
    for j in range(5):
        c.append(f"meas tran tsae{j} when v(xcol{j}.sae)=vh rise={rise}")
        for node in NODES:
            c.append(f"meas tran v_{node}{j} find v({node}{j}) at=tsae{j}")
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n"


def cap_names():
    return [f"v_{n}{j}" for j in range(5) for n in NODES]


def cap_params(values, charge, vdd, w=0):
    """c_ab (fF) from the copies' moves against the reference copy, and dv0_a_mv, the reference copy's bitlines at
    sense time against VDD (no row fired); for history w > 0 the names are c_wN_ab and dv0_wN_a_mv."""
    moves = [[values[f"v_{n}{j}"] - values[f"v_{n}0"] for n in NODES] for j in range(1, 5)]
    c = capacitance_matrix(moves, charge, PATTERNS)
    tag = f"w{w}_" if w else ""
    out = {f"c_{tag}{a}{b}": c[a][b] * 1e15 for a in range(4) for b in range(4)}
    out.update({f"dv0_{tag}{a}_mv": (values[f"v_{n}0"] - vdd) * 1e3 for a, n in enumerate(NODES)})
    return out


def step_deck(header, netlist):
    """benches/step.sp with the header, the cells and the column netlist included."""
    text = (ROOT / "benches" / "step.sp").read_text()
    text = text.replace("$ROOT", str(ROOT))
    first, rest = text.split("\n", 1)
    return f"{first}\n.include {header}\n.include {netlist}\n{rest}"


# ---------------------------------------------------------------- sense amplifier

def sa_nominal(folder, header, netlist, vdd, temp):
    """Offsets at codes 32, 0, 63 (count 0) and code 32 (count SA_COUNT), nominal devices."""
    import offset
    sa_dir = Path(folder) / "sa"
    sa_dir.mkdir(parents=True, exist_ok=True)
    bench = offset.Bench(sa_dir, header, netlist, vdd, temp)
    try:
        off32 = bench.offset(0, code=32)
        off0 = bench.offset(0, code=0)
        off63 = bench.offset(0, code=63)
        off32_n = bench.offset(SA_COUNT, code=32)
    except offset.BenchError as error:
        raise BenchError(f"sense amplifier: {error}") from None
    finally:
        bench.session.close()
    figures = sa_figures(off32, off0, off63, off32_n)
    figures["drop"] = SA_COUNT * offset.count_step(vdd)
    return figures


# ---------------------------------------------------------------- the model in Icarus

def run_model(folder, params_path, extra=()):
    folder = Path(folder)
    vvp = folder / "tb_counts.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(MODEL_SRC), str(MODEL_TB)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog: {comp.stderr.strip()}")
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params_path}", *extra],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        raise BenchError(f"model run failed (see model.log): {(proc.stdout + proc.stderr).strip()[-300:]}")
    return proc.stdout.splitlines()


# ---------------------------------------------------------------- bench

def characterise(folder, header, netlist, vdd, temp, sa=True):
    """Every model parameter at the corner of the header (nominal devices)."""
    folder = Path(folder)
    column_text = (ROOT / "column" / "column.sp").read_text()
    loads = column_wire_loads(column_text)
    cells = run_ngspice(folder, "cells", cell_deck(header, netlist, vdd, loads))
    names = ["t_wl", "tck", "tsae", "twl_on"] + [f"q{r}" for r in range(2 * N_V)]
    cv = parse_values(cells, names)
    t_wl, tables = cell_params(cv, vdd)
    current = INJECT_COUNTS * tables["i_one_0"] * 1e-6
    charge = current * t_wl
    t_on = cv["twl_on"] - cv["tck"] + T_CLK_RISE + T_PERIOD      # the injection in the second cycle
    def caps(w):
        where = folder if w == 0 else folder / f"caps_w{w}"
        where.mkdir(parents=True, exist_ok=True)
        deck = cap_deck(header, netlist, column_text, vdd, t_on, t_on + t_wl, current, WRITES.get(w))
        return cap_params(parse_values(run_ngspice(where, "caps", deck), cap_names()), charge, vdd, w)

    params = {"vdd": vdd, "t_wl_ns": t_wl * 1e9, "n_v": N_V, "v_step": v_step(vdd)}
    params.update(tables)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for cmat in pool.map(caps, range(4)):
            params.update(cmat)
    if sa:
        f = sa_nominal(folder, header, netlist, vdd, temp)
        params.update({"sa_offset_mv": f["offset"] * 1e3, "sa_lsb_mv": f["lsb"] * 1e3,
                       "sa_shift_mv": f["shift"] * 1e3, "sa_drop15_v": f["drop"]})
    return params


def signoff_env(bench):
    """(folder, header, netlist, vdd, temp, corner) from signoff's environment, the folder made; None, with
    the reason printed, when a variable or a file is missing or bad."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"{bench}: missing or bad environment: {error}", file=sys.stderr)
        return None
    for path in (header, netlist):
        if not Path(path).is_file():
            print(f"{bench}: no file {path}", file=sys.stderr)
            return None
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, vdd, temp, corner


def main():
    env = signoff_env("model bench")
    if env is None:
        return 2
    folder, header, netlist, vdd, temp, corner = env
    try:
        params = characterise(folder, header, netlist, vdd, temp)
        params_path = folder / "model_params.txt"
        write_params(params_path, params, [f"model parameters at {corner}, {vdd} V, {temp} C, from block "
                                           "simulations (benches/model.py), nominal devices"])
        model = read_model_counts(run_model(folder, params_path))
        step = run_ngspice(folder, "step", step_deck(header, netlist))
        trans = step_count_values(parse_values(step, step_names()))
        error, at = worst_error(model, trans)
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for k in range(ROWS + 1):
        (mc, mr), (tc, tr) = model[k], trans[k]
        print(f"err_c_count{k}_mv = {(mc - tc) * 1e3:.3f}")
        print(f"err_r_count{k}_mv = {(mr - tr) * 1e3:.3f}")
        print(f"vc_count{k}_v = {tc:.5f}")
        print(f"vr_count{k}_v = {tr:.5f}")
    print(f"t_wl_ps = {params['t_wl_ns'] * 1e3:.2f}")
    print(f"i_one_ua = {params['i_one_0']:.4f}")
    print(f"c_blbc_ff = {params['c_00']:.3f}")
    for w in WRITES:
        print(f"c_blbc_w{w}_ff = {params[f'c_w{w}_00']:.3f}")
        print(f"dv0_blbc_w{w}_mv = {params[f'dv0_w{w}_0_mv']:.3f}")
    print(f"sa_lsb_mv = {params['sa_lsb_mv']:.4f}")
    print(f"worst_count = {at:d}")
    print(f"bl_error_mv = {error * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
