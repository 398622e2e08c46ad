#!/usr/bin/env python3
"""Flow bench of the logic (a signoff command bench, and `make flow`).

Runs the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on macsum_ctrl with macsum_calib, from an
empty work folder, then reads the routed result and prints (name = number):
  slack_slow_ns, slack_fast_ns   worst of setup and hold at the slow and the fast Liberty, 5 % derate, routed
  route_violations               detailed-route DRC violations plus antenna nets after detailed routing
and beside them setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns, drc_violations, antenna_nets.

The work folder is $SIGNOFF_DIR/flow under signoff, else build/flow; it is emptied first, so every figure
comes from this run. Exit status 1 when a flow step fails or a report is missing or cannot be read, 2 for a
missing environment or file.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE_EARLY, DERATE_LATE = 0.95, 1.05
NUM_CORES = 2
FLOW_TIMEOUT_S = 1800          # the whole flow: about 2 minutes on 2 cores
SLACK_BOUND_NS = 1000.0        # beyond this a slack is an unconstrained design's, not a figure
DESIGN = "macsum_ctrl"
PLATFORM = "ihp-sg13g2"


class FlowError(RuntimeError):
    """A flow step failed or its report cannot be read: the run must fail."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_slack(text, corners=CORNERS):
    """Setup and hold slack per corner from macsum_slack.txt (flow/slack.tcl): {corner: (setup, hold)}."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"slack (\S+) setup (\S+) hold (\S+)", line.strip())
        if not m:
            raise FlowError(f"slack report: unread line '{line.strip()}'")
        corner = m.group(1)
        if corner in found:
            raise FlowError(f"slack report: corner {corner} twice")
        pair = tuple(_number(m.group(i), f"slack {corner}") for i in (2, 3))
        for value in pair:
            if abs(value) > SLACK_BOUND_NS:
                raise FlowError(f"slack report: {corner} slack {value} ns (nothing constrained?)")
        found[corner] = pair
    missing = [c for c in corners if c not in found]
    if missing:
        raise FlowError(f"slack report: no line for corner {', '.join(missing)}")
    extra = [c for c in found if c not in corners]
    if extra:
        raise FlowError(f"slack report: unexpected corner {', '.join(extra)}")
    return found


def worst_slack(pair):
    """Worst of setup and hold."""
    return min(pair)


def parse_route_violations(route_log, drc_report):
    """(DRC violations, antenna nets) after detailed routing.

    route_log: 5_2_route.log; its last 'Number of violations = N.' (DRT-0199) and the last antenna check
    after it ('Found N net violations.', ANT-0002). drc_report: 5_route_drc.rpt, one 'violation type:' entry a
    violation; its count must equal N.
    """
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", route_log, re.M)
    if not drc:
        raise FlowError("route log: no 'Number of violations' line (detailed routing did not finish)")
    n_drc = _count(drc[-1], "route log violations")
    tail = route_log[route_log.rfind("Number of violations"):]
    ant = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", tail)
    if not ant:
        raise FlowError("route log: no antenna check after detailed routing")
    n_ant = _count(ant[-1], "antenna nets")
    n_rpt = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if n_rpt != n_drc:
        raise FlowError(f"route DRC report lists {n_rpt} violations, the route log {n_drc}")
    return n_drc, n_ant


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def check_derate(sdc_text, early=DERATE_EARLY, late=DERATE_LATE):
    """The routed design's SDC carries the derate at both sides, for every corner (no -corner given)."""
    seen = {}
    for m in re.finditer(r"^set_timing_derate\s+(.*)$", sdc_text, re.M):
        words = m.group(1).split()
        side = [w for w in words if w in ("-early", "-late")]
        if len(side) != 1 or any(w.startswith("-") and w not in ("-early", "-late") for w in words):
            raise FlowError(f"final SDC: unexpected derate line '{m.group(0)}'")
        values = [w for w in words if not w.startswith("-")]
        if len(values) != 1:
            raise FlowError(f"final SDC: unread derate line '{m.group(0)}'")
        seen[side[0]] = _number(values[0], "derate")
    for side, want in (("-early", early), ("-late", late)):
        if side not in seen:
            raise FlowError(f"final SDC: no set_timing_derate {side}")
        if abs(seen[side] - want) > 1e-6:
            raise FlowError(f"final SDC: derate {side} {seen[side]}, not {want}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Every printed figure from a finished flow's work folder."""
    sub = Path(PLATFORM) / DESIGN / "base"
    reports, results, logs = (work / d / sub for d in ("reports", "results", "logs"))
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"missing result {results / name}")
    check_derate(read(results / "6_final.sdc"))
    slack = parse_slack(read(reports / "macsum_slack.txt"))
    n_drc, n_ant = parse_route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    out = {}
    for corner in CORNERS:
        setup, hold = slack[corner]
        out[f"slack_{corner}_ns"] = worst_slack(slack[corner])
        out[f"setup_{corner}_ns"] = setup
        out[f"hold_{corner}_ns"] = hold
    out["route_violations"] = n_drc + n_ant
    out["drc_violations"] = n_drc
    out["antenna_nets"] = n_ant
    return out


def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME is not set or holds no Makefile", file=sys.stderr)
        sys.exit(2)
    config = root / "flow" / "config.mk"
    if not config.is_file():
        print(f"flow: missing {config}", file=sys.stderr)
        sys.exit(2)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        try:
            rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"no end after {FLOW_TIMEOUT_S} s") from None
    if rc != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("make failed (exit %d); last lines:\n%s" % (rc, "\n".join(tail)))
    return time.monotonic() - start


def main():
    root = Path.cwd().resolve()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir).resolve() / "flow") if signoff_dir else root / "build" / "flow"
    try:
        seconds = run_flow(root, work)
        out = figures(work)
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
    print(f"flow_seconds = {seconds:.1f}")
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
