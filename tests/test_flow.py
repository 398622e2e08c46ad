"""Flow bench: report parsing (flow/run.py)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# slack report
def test_slack_known():
    s = flow.parse_slack(case("flow_slack_ok.txt"))
    assert s == {"slow": (3.1925, 0.2639), "fast": (4.2973, 0.1096)}


def test_worst_is_hold_when_hold_is_less():
    s = flow.parse_slack(case("flow_slack_ok.txt"))
    assert flow.worst_slack(s["slow"]) == 0.2639
    assert flow.worst_slack(s["fast"]) == 0.1096


def test_worst_is_setup_when_setup_is_less():
    s = flow.parse_slack(case("flow_slack_swapped.txt"))
    assert flow.worst_slack(s["slow"]) == -0.04     # setup below hold, negative
    assert flow.worst_slack(s["fast"]) == -0.03     # hold below setup, negative


@pytest.mark.parametrize("name", ["flow_slack_garbled.txt", "flow_slack_onecorner.txt",
                                  "flow_slack_unconstrained.txt"])
def test_slack_bad_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case(name))


def test_slack_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case("flow_slack_ok.txt") * 2)


def test_slack_empty_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("")


# routing
def test_route_clean():
    assert flow.parse_route_violations(case("flow_route_ok.log"), case("flow_route_clean.rpt")) == (0, 0)


def test_route_violations_counted():
    assert flow.parse_route_violations(case("flow_route_drc4.log"), case("flow_route_drc4.rpt")) == (4, 0)


def test_route_last_antenna_check_counts():
    # the first antenna check found 1 net, the final one 0: the final one counts
    log = case("flow_route_drc4.log")
    assert "Found 1 net violations" in log
    assert flow.parse_route_violations(log, case("flow_route_drc4.rpt"))[1] == 0
    swapped = log.replace("Found 1 net", "Found X net").replace("Found 0 net", "Found 2 net").replace(
        "Found X net", "Found 0 net")
    assert flow.parse_route_violations(swapped, case("flow_route_drc4.rpt"))[1] == 2


@pytest.mark.parametrize("log, rpt", [
    ("flow_route_unfinished.log", "flow_route_clean.rpt"),
    ("flow_route_garbled.log", "flow_route_clean.rpt"),
    ("flow_route_noantenna.log", "flow_route_clean.rpt"),
    ("flow_route_ok.log", "flow_route_drc4.rpt"),      # log and report disagree
    ("flow_route_drc4.log", "flow_route_clean.rpt"),
])
def test_route_bad_fails(log, rpt):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(case(log), case(rpt))


# derate
def test_derate_known():
    flow.check_derate(case("flow_final_ok.sdc"))


@pytest.mark.parametrize("name", ["flow_final_nolate.sdc", "flow_final_wrongderate.sdc"])
def test_derate_bad_fails(name):
    with pytest.raises(flow.FlowError):
        flow.check_derate(case(name))


# a whole work folder
def work_folder(tmp, slack="flow_slack_ok.txt", log="flow_route_ok.log", rpt="flow_route_clean.rpt"):
    sub = Path(flow.PLATFORM) / flow.DESIGN / "base"
    for d in ("reports", "results", "logs"):
        (tmp / d / sub).mkdir(parents=True)
    res, rep, logs = (tmp / d / sub for d in ("results", "reports", "logs"))
    (res / "6_final.odb").write_bytes(b"")
    (res / "6_final.gds").write_bytes(b"")
    (res / "6_final.sdc").write_text(case("flow_final_ok.sdc"))
    if slack:
        (rep / "macsum_slack.txt").write_text(case(slack))
    (rep / "5_route_drc.rpt").write_text(case(rpt))
    (logs / "5_2_route.log").write_text(case(log))
    return tmp


def test_figures_known(tmp_path):
    out = flow.figures(work_folder(tmp_path))
    assert out["slack_slow_ns"] == 0.2639
    assert out["slack_fast_ns"] == 0.1096
    assert out["setup_slow_ns"] == 3.1925
    assert out["route_violations"] == 0


def test_figures_violations_summed(tmp_path):
    out = flow.figures(work_folder(tmp_path, log="flow_route_drc4.log", rpt="flow_route_drc4.rpt"))
    assert out["route_violations"] == 4


def test_figures_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(work_folder(tmp_path, slack=None))


def test_figures_missing_gds_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "results" / flow.PLATFORM / flow.DESIGN / "base" / "6_final.gds").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)
