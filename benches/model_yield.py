#!/usr/bin/env python3
"""Yield bench of the column (a signoff command bench): the model over 10,000 mismatch samples.

At the run's corner (the row's: ss_hot):
1. the model's nominal parameters from block simulations (benches/model.py: cells, capacitance, sense amplifier);
2. sigma_cell, the cells' current mismatch: CELL_GROUPS groups of 32 fired cells storing 1, each with its own
   word-line driver, 32 drivers on one timing block as in the column, bitlines held at the count-8 level, under
   the kit's mismatch library (one ngspice process, seed CELL_SEED). Each cell's charge over the pulse against its
   group's mean (the group's pulse is common to both columns, so it cancels in a decision); pooled sample sigma;
3. sigma_offset_mv and sigma_shift_mv, the sense amplifier's: SA_SAMPLES samples under the kit's mismatch library
   (seeds SA_SEED0 + n, one ngspice process each, two at a time, benches/offset.py's bench): offset at code 32
   and count 0; the calibration's search; the residual at counts 0 and 15 (narrow search, 0.125 mV). The shift is
   the residual at count 15 less that at count 0, the part of the offset that the search at count 0 cannot see;
4. the model (model/tb_yield.sv, Icarus) over SAMPLES samples with seeds 1..SAMPLES, in two processes: each sample
   calibrates and decides S = T +- 1 for T = 1..15 over three row patterns (90 decisions).
Prints yield_pct (samples with no wrong decision), and beside it wrong, failed_samples, least_margin_mv and the
sigmas with their sample counts. The mismatch headers are $SIGNOFF_HEADER with each corner library's mismatch
section and the seed set here.

Exit status 1 when a simulation fails or its output cannot be read, 2 for a missing environment or file.
"""
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model import BenchError  # noqa: E402

SAMPLES = 10000
JOBS = 2
CELL_GROUPS = 4
CELL_SEED = 7001
CELL_COUNT = 8            # held bitline level of the mismatch cells: count 8
SA_SAMPLES = 8
SA_SEED0 = 7101
MODEL_STEPS = 8           # midpoint-rule steps over the pulse (0.02 mV from 256 steps at count 16)
TB = ROOT / "model" / "tb_yield.sv"
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


# ---------------------------------------------------------------- pure arithmetic (tests/test_yield.py)

def mismatch_header(text, seed):
    """$SIGNOFF_HEADER with each corner library's mismatch section and `.option seed` set to seed."""
    out, libs, seeds = [], 0, 0
    for line in text.splitlines():
        match = re.fullmatch(r"(\.lib\s+(\S+)\s+)(\w+)\s*", line, re.I)
        if match and os.path.basename(match.group(2).strip('"')) in MISMATCH_LIBS:
            section = match.group(3)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = match.group(1) + section
            libs += 1
        if re.match(r"\.option\b", line, re.I) and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeds += 1
        out.append(line)
    if libs == 0 or not any("cornerMOSlv.lib" in l for l in out):
        raise BenchError("the header has no MOS corner library")
    if seeds != 1:
        raise BenchError(f"the header has {seeds} seed options, not one")
    return "\n".join(out) + "\n"


def pooled_sigma(groups):
    """Pooled relative sigma of values against their own group's mean: sqrt(sum (x/m - 1)^2 / (n - groups))."""
    total, dof = 0.0, 0
    for values in groups:
        if len(values) < 2:
            raise BenchError("a group holds fewer than two values")
        mean = sum(values) / len(values)
        if mean == 0 or not all(math.isfinite(v) for v in values):
            raise BenchError("a group's values are not usable")
        total += sum((v / mean - 1.0) ** 2 for v in values)
        dof += len(values) - 1
    return math.sqrt(total / dof)


def sample_sigma(values):
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise BenchError(f"cannot take a sigma of {values!r}")
    return statistics.stdev(values)


def read_yield(lines):
    """The yield testbench's summary: 'samples N failed F wrong W least_margin_mv M', once."""
    found = []
    for line in lines:
        match = re.fullmatch(rf"samples (\d+) failed (\d+) wrong (\d+) least_margin_mv ({model.NUMBER})",
                             line.strip())
        if match:
            found.append((int(match.group(1)), int(match.group(2)), int(match.group(3)), float(match.group(4))))
    if len(found) != 1:
        raise BenchError(f"the yield testbench printed {len(found)} summaries, not one")
    return found[0]


def combine(parts):
    """Sums of samples, failed and wrong, and the least margin over parts; yield in % of samples."""
    samples = sum(p[0] for p in parts)
    failed = sum(p[1] for p in parts)
    wrong = sum(p[2] for p in parts)
    if samples == 0 or failed > samples:
        raise BenchError("no samples")
    return {"samples": samples, "failed": failed, "wrong": wrong, "least": min(p[3] for p in parts),
            "yield_pct": 100.0 * (samples - failed) / samples}


# ---------------------------------------------------------------- block simulations under mismatch

def cell_mismatch_deck(header, netlist, vdd, loads):
    """CELL_GROUPS timing blocks, each with 32 drivers and 32 fired cells storing 1 on held bitlines."""
    import offset
    level = vdd - CELL_COUNT * offset.count_step(vdd)
    lines = ["* yield bench: cell charge per pulse under mismatch (benches/model_yield.py)",
             f".include {header}", f".include {netlist}", "VDD vdd 0 {vdd}"] + model.clock_lines()
    lines.append(f"VH bh 0 {level:.6f}")
    ics, qs = [], []
    for g in range(CELL_GROUPS):
        lines += [f"XTIM{g} clk lo pre_b{g} wlen{g} sae{g} we{g} vdd 0 timing",
                  f"XCWLEN{g} wlen{g} 0 cparasitic c={loads['wlen']}f",
                  f"XCSAE{g} sae{g} 0 cparasitic c={loads['sae']}f",
                  f"XCPREB{g} pre_b{g} 0 cparasitic c={loads['pre_b']}f"]
        for r in range(model.N_WL):
            n = f"{g}_{r}"
            lines += [f"XIN{n} in{n} lo vdd 0 sg13g2_inv_1", f"XWD{n} in{n} wlen{g} wl{n} vdd 0 wl_driver",
                      f"XCWL{n} wl{n} 0 cparasitic c={loads['wl']}f",
                      f"VM{n} bh bm{n} 0", f"XB{n} wl{n} vdd bm{n} vdd 0 bitcell"]
            ics.append(f"v(xb{n}.q)={vdd} v(xb{n}.qb)=0")
            qs.append(n)
    for j in range(0, len(ics), 4):
        lines.append(".ic " + " ".join(ics[j:j + 4]))
    c = [".control", "set num_threads=1", f"tran 5p {model.T_END:g}",
         "let vh = v(vdd)[0] / 2", "meas tran tck when v(clk)=vh rise=2",
         "meas tran tend when v(sae0)=vh rise=2"]
    for n in qs:
        c.append(f"meas tran q{n} integ i(vm{n}) from=tck to=tend")
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n", qs


def cell_sigma(folder, header_text, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    hdr = folder / "header_mismatch.spice"
    hdr.write_text(mismatch_header(header_text, CELL_SEED))
    loads = model.column_wire_loads((ROOT / "column" / "column.sp").read_text())
    deck, names = cell_mismatch_deck(hdr, netlist, vdd, loads)
    values = model.parse_values(model.run_ngspice(folder, "cells_mismatch", deck), [f"q{n}" for n in names])
    groups = [[values[f"q{g}_{r}"] for r in range(model.N_WL)] for g in range(CELL_GROUPS)]
    return pooled_sigma(groups), CELL_GROUPS * model.N_WL


def sa_sample(folder, header_text, netlist, vdd, temp, seed):
    """Pre-trim offset, the search's code, and the residual's move from count 0 to count 15 (V)."""
    import offset
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    hdr = folder / "header_mismatch.spice"
    hdr.write_text(mismatch_header(header_text, seed))
    bench = offset.Bench(folder, str(hdr), netlist, vdd, temp)
    try:
        pre = bench.offset(0, code=offset.MID_CODE)
        code = bench.sar()
        r0, r15 = bench.residual((0, model.SA_COUNT))
    except offset.BenchError as error:
        raise BenchError(f"sense amplifier sample {seed}: {error}") from None
    finally:
        bench.session.close()
    return pre, code, r15 - r0


# ---------------------------------------------------------------- the model

def run_yield(folder, params_path):
    folder = Path(folder)
    vvp = folder / "tb_yield.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model.MODEL_SRC), str(TB)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog: {comp.stderr.strip()}")
    per = SAMPLES // JOBS
    procs = []
    for j in range(JOBS):
        n = per if j < JOBS - 1 else SAMPLES - per * (JOBS - 1)
        log = open(folder / f"yield_{j}.log", "w")
        procs.append((subprocess.Popen(["vvp", "-n", str(vvp), f"+model_params={params_path}",
                                        f"+first_seed={1 + j * per}", f"+samples={n}",
                                        f"+model_steps={MODEL_STEPS}"], stdout=log, stderr=subprocess.STDOUT,
                                       cwd=folder), log))
    parts = []
    for j, (proc, log) in enumerate(procs):
        rc = proc.wait()
        log.close()
        text = (folder / f"yield_{j}.log").read_text()
        if rc != 0 or "FATAL" in text:
            raise BenchError(f"yield testbench {j} failed (see yield_{j}.log)")
        parts.append(read_yield(text.splitlines()))
    return combine(parts)


def main():
    env = model.signoff_env("yield bench")
    if env is None:
        return 2
    folder, header, netlist, vdd, temp, corner = env
    header_text = Path(header).read_text()
    try:
        params = model.characterise(folder, header, netlist, vdd, temp)
        sig_cell, n_cells = cell_sigma(folder / "cells_mismatch", header_text, netlist, vdd)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(sa_sample, folder / f"sa_{n}", header_text, netlist, vdd, temp, SA_SEED0 + n)
                       for n in range(SA_SAMPLES)]
            sa = [f.result() for f in futures]
        sig_off = sample_sigma(s[0] for s in sa)
        sig_shift = sample_sigma(s[2] for s in sa)
        params.update({"sigma_cell": sig_cell, "sigma_offset_mv": sig_off * 1e3, "sigma_shift_mv": sig_shift * 1e3})
        params_path = folder / "model_params.txt"
        model.write_params(params_path, params, [
            f"model parameters at {corner}, {vdd} V, {temp} C, from block simulations (benches/model_yield.py):",
            f"nominal devices; sigma_cell from {n_cells} cells (seed {CELL_SEED}), the sense amplifier's sigmas "
            f"from {SA_SAMPLES} samples (seeds {SA_SEED0}..{SA_SEED0 + SA_SAMPLES - 1})"])
        result = run_yield(folder, params_path)
    except BenchError as error:
        print(f"yield bench failed: {error}", file=sys.stderr)
        return 1
    for n, (pre, code, shift) in enumerate(sa):
        print(f"sa_sample{n}_pretrim_mv = {pre * 1e3:.4f}")
        print(f"sa_sample{n}_code = {code:d}")
        print(f"sa_sample{n}_shift_mv = {shift * 1e3:.4f}")
    print(f"sigma_cell_pct = {sig_cell * 100:.4f}")
    print(f"cell_draws = {n_cells:d}")
    print(f"sigma_offset_mv = {sig_off * 1e3:.4f}")
    print(f"sigma_shift_mv = {sig_shift * 1e3:.4f}")
    print(f"sa_samples = {SA_SAMPLES:d}")
    print(f"sa_lsb_mv = {params['sa_lsb_mv']:.4f}")
    print(f"samples = {result['samples']:d}")
    print(f"failed_samples = {result['failed']:d}")
    print(f"wrong = {result['wrong']:d}")
    print(f"least_margin_mv = {result['least']:.4f}")
    print(f"yield_pct = {result['yield_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
