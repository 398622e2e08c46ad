#!/usr/bin/env python3
"""Logic bench: the self-checking bench and the reset test of ctrl and calib (a signoff command bench).

Builds, with Icarus (iverilog -g2012), rtl/ctrl.sv and rtl/calib.sv with the column model
(model/macsum_model.sv) under rtl/tests/tb_logic.sv and under rtl/tests/tb_reset.sv, with CAL_EVERY = 5 (a
periodic search every 32 cycles) and 13 (ctrl's default), in $SIGNOFF_DIR (or the folder given by --dir), then
runs them with the model's parameters from tests/cases/logic_model.params (stimuli, not a corner):
  tb_logic, one run per (seed, offset, CAL_EVERY) in LOGIC_RUNS: the offset at code 32 set by
           +model_sa_offset_mv, at the trim range's ends (codes 0 and 63 with sa_lsb_mv = 0.55), beyond them,
           and inside; the bench moves it at every search;
  tb_reset, one run per (seed, CAL_EVERY) in RESET_RUNS.
Printed figures (name = number): failures (tb_logic, summed over its runs), unknown_outputs (tb_reset, summed),
and beside them commands, checked, searches, periodic_searches, resets (tb_logic's, summed), reset_resets and
reset_edges (tb_reset's), runs.

A run counts when its log ends in its summary: each figure line once, then PASS (exit status 0) or FAIL (exit
status non-zero, with failures or unknown_outputs above 0). Anything else (a tool or file missing, a compile
error, a run that crashes or stops without its summary, a figure line missing, repeated or garbled, a status
that disagrees with the log) prints the reason on stderr and exits 1 with no figure.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/ctrl.sv", "rtl/calib.sv", "model/macsum_model.sv")
BENCHES = {"tb_logic": "rtl/tests/tb_logic.sv", "tb_reset": "rtl/tests/tb_reset.sv"}
PARAMS = "tests/cases/logic_model.params"
# (seed, SA offset at code 32 in mV, CAL_EVERY): inside, near the code-0 end (31.6 LSB), near the code-63 end
# (-31.4 LSB), beyond both ends, negative inside; the last at ctrl's default CAL_EVERY
LOGIC_RUNS = ((1, 2.3, 5), (2, 17.4, 5), (3, -17.2, 5), (4, 18.5, 5), (5, -18.5, 5), (6, -6.1, 5), (7, 9.1, 13))
# (seed, CAL_EVERY)
RESET_RUNS = ((1, 5), (2, 5), (3, 5), (4, 13))
RESET_CYCLES = 4000
TIMEOUT_S = 600

# figures each log must hold once: tb_logic's, tb_reset's
LOGIC_FIGURES = ("commands", "checked", "unchecked", "ties", "searches", "periodic_searches", "cal_requests",
                 "resets", "failures")
RESET_FIGURES = ("resets", "edges", "commands", "unknown_outputs")
_FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


class BenchError(RuntimeError):
    """A build or run that failed, or a log that cannot be read: the bench must fail."""


def parse_log(text, figures, verdict_figure, returncode):
    """The figures of one run's log, as a dict of ints.

    Every name in `figures` must stand once as 'name = integer', followed by a last verdict line PASS or FAIL.
    PASS needs exit status 0 and verdict_figure = 0; FAIL needs a non-zero status and verdict_figure > 0.
    Raises BenchError otherwise."""
    found = {}
    verdict = None
    for line in text.splitlines():
        line = line.strip()
        if line in ("PASS", "FAIL"):
            if verdict is not None:
                raise BenchError(f"two verdict lines ({verdict}, {line})")
            verdict = line
            continue
        match = _FIGURE.match(line)
        if match and match.group(1) in figures:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"figure {name} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"figure {name} is not a count: {value!r}")
            if verdict is not None:
                raise BenchError(f"figure {name} after the verdict")
            found[name] = int(value)
    missing = [name for name in figures if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)} (the run stopped before its summary?)")
    if verdict is None:
        raise BenchError("no PASS or FAIL line")
    value = found[verdict_figure]
    if verdict == "PASS" and (returncode != 0 or value != 0):
        raise BenchError(f"PASS with exit status {returncode} and {verdict_figure} = {value}")
    if verdict == "FAIL" and (returncode == 0 or value == 0):
        raise BenchError(f"FAIL with exit status {returncode} and {verdict_figure} = {value}: a crash or an unmet "
                         "coverage condition, not a count")
    return found


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def build(folder, top, cal_every):
    """Compile one bench with the logic and the model, at CAL_EVERY = cal_every; the .vvp path."""
    iverilog = need_tool("iverilog")
    files = [ROOT / rel for rel in SOURCES + (BENCHES[top],)]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"no file {', '.join(missing)}")
    out = folder / f"{top}_cal{cal_every}.vvp"
    cmd = [iverilog, "-g2012", f"-P{top}.CAL_EVERY={cal_every}", "-s", top, "-o", str(out)]
    cmd += [str(path) for path in files]
    done = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}_cal{cal_every}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"iverilog failed on {top} (status {done.returncode}): {done.stderr.strip()[-600:]}")
    return out


def run(folder, vvp, name, args, figures, verdict_figure):
    """Run one compiled bench; the figures of its log (which stays in folder as NAME.log)."""
    cmd = [need_tool("vvp"), "-n", str(vvp)] + args
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not end in {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    try:
        return parse_log(done.stdout, figures, verdict_figure, done.returncode)
    except BenchError as error:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise BenchError(f"{name}: {error}\n{tail}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    opts = parser.parse_args(argv)
    where = opts.dir or os.environ.get("SIGNOFF_DIR")
    if not where:
        print("logic bench: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(where).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = ROOT / PARAMS
    try:
        if not params.is_file():
            raise BenchError(f"no file {PARAMS}")
        vvps = {}
        for top, runs in (("tb_logic", LOGIC_RUNS), ("tb_reset", RESET_RUNS)):
            for cal_every in sorted({entry[-1] for entry in runs}):
                vvps[top, cal_every] = build(folder, top, cal_every)
        total = dict.fromkeys(LOGIC_FIGURES, 0)
        for seed, offset_mv, cal_every in LOGIC_RUNS:
            got = run(folder, vvps["tb_logic", cal_every], f"tb_logic_seed{seed}",
                      [f"+seed={seed}", f"+model_params={params}", f"+model_sa_offset_mv={offset_mv}"],
                      LOGIC_FIGURES, "failures")
            for name in LOGIC_FIGURES:
                total[name] += got[name]
        reset_total = dict.fromkeys(RESET_FIGURES, 0)
        for seed, cal_every in RESET_RUNS:
            got = run(folder, vvps["tb_reset", cal_every], f"tb_reset_seed{seed}",
                      [f"+seed={seed}", f"+cycles={RESET_CYCLES}", f"+model_params={params}"],
                      RESET_FIGURES, "unknown_outputs")
            for name in RESET_FIGURES:
                reset_total[name] += got[name]
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    out = {"failures": total["failures"], "unknown_outputs": reset_total["unknown_outputs"]}
    for name in ("commands", "checked", "searches", "periodic_searches", "resets"):
        out[name] = total[name]
    out["reset_resets"] = reset_total["resets"]
    out["reset_edges"] = reset_total["edges"]
    out["runs"] = len(LOGIC_RUNS) + len(RESET_RUNS)
    for name, value in out.items():
        print(f"{name} = {value:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
