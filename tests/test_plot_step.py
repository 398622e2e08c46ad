"""Step plot tests

Tests of benches/plot_step.py: a synthetic step-bench log with known voltages (tests/cases/plot_step_ok.log:
vc = 1.2 - 0.020 k, vr = 1.19 - 0.025 k up to count 8 and 22 mV a count above), and logs with a missing, a
repeated, an unexpected or a garbled figure, a wrong summary, or no file at all, which must all fail."""
import os
import struct
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import plot_step  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "plot_step.py")


def case(name):
    return os.path.join(CASES, name)


def vc(k):
    return 1.2 - 0.020 * k


def vr(k):
    return 1.19 - 0.025 * k if k <= 8 else 1.19 - 0.2 - 0.022 * (k - 8)


def test_cycle_to_count_mapping_comes_from_the_deck_generator():
    m = plot_step.count_of_cycle()
    assert sorted(m.values()) == list(range(17))
    # the step deck: lead-in cycle, then count k in cycle 1 + 2k (a write cycle between counts)
    assert m == {2 * k + 1: k for k in range(17)}


def test_known_log_counts_and_values():
    d = plot_step.parse_log(case("plot_step_ok.log"))
    assert sorted(d["p16"]) == list(range(17)) and sorted(d["ps"]) == list(range(17))
    for k in range(17):
        assert d["p16"][k] == pytest.approx(vc(k), abs=1e-9)     # P = 16 is the vc (BLB_C) series
        assert d["ps"][k] == pytest.approx(vr(k), abs=1e-9)      # P = S is the vr (BLB_R) series
    assert d["corner"] == "tt"
    assert d["summary"] == {"min_step_mv": pytest.approx(20.0), "max_swing_mv": pytest.approx(376.0)}


def test_step_per_count_and_figures():
    d = plot_step.parse_log(case("plot_step_ok.log"))
    s16, sps = plot_step.steps(d["p16"]), plot_step.steps(d["ps"])
    assert sorted(s16) == list(range(1, 17))
    for k in range(1, 17):
        assert s16[k] == pytest.approx(0.020, abs=1e-9)           # a drop, so positive
        assert sps[k] == pytest.approx(0.025 if k <= 8 else 0.022, abs=1e-9)
    f = plot_step.check_summary(d)
    assert f["min_step_mv"] == pytest.approx(20.0, abs=1e-6)
    assert f["max_swing_mv"] == pytest.approx(376.0, abs=1e-6)


def test_steps_sign_and_gap():
    assert plot_step.steps({0: 1.0, 1: 0.98, 2: 0.95}) == {1: pytest.approx(0.02), 2: pytest.approx(0.03)}
    assert plot_step.steps({0: 0.9, 1: 0.95})[1] == pytest.approx(-0.05)    # a rising bitline shows negative
    with pytest.raises(ValueError):
        plot_step.steps({0: 1.0, 2: 0.96})


def test_smallest_step_and_largest_swing_in_both_orders():
    # the smaller step and the larger swing in either series must be the ones picked
    a = {k: 1.2 - 0.02 * k for k in range(17)}
    b = {k: 1.2 - 0.03 * k for k in range(17)}
    for p16, ps in ((a, b), (b, a)):
        f = plot_step.figures(dict(p16=p16, ps=ps))
        assert f["min_step_mv"] == pytest.approx(20.0)
        assert f["max_swing_mv"] == pytest.approx(480.0)


def test_table_rows():
    d = plot_step.parse_log(case("plot_step_ok.log"))
    rows = plot_step.table(d).splitlines()
    assert len(rows) == 18
    f = rows[10].split()          # count 9
    assert f[0] == "9" and float(f[1]) == pytest.approx(vc(9), abs=1e-4) and float(f[2]) == pytest.approx(vr(9),
                                                                                                      abs=1e-4)
    assert float(f[3]) == pytest.approx(20.0, abs=0.01) and float(f[4]) == pytest.approx(22.0, abs=0.01)


@pytest.mark.parametrize("name", ["plot_step_missing_count.log", "plot_step_repeated.log",
                                  "plot_step_garbled.log", "plot_step_even_cycle.log", "plot_step_no_such.log"])
def test_bad_logs_raise(name):
    with pytest.raises(ValueError):
        plot_step.parse_log(case(name))


def test_summary_that_disagrees_raises():
    d = plot_step.parse_log(case("plot_step_summary_off.log"))
    with pytest.raises(ValueError):
        plot_step.check_summary(d)


def test_log_without_summary_or_with_nan_raises(tmp_path):
    text = open(case("plot_step_ok.log")).read()
    p = tmp_path / "nosum.log"
    p.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("max_swing_mv")) + "\n")
    with pytest.raises(ValueError):
        plot_step.parse_log(str(p))
    q = tmp_path / "nan.log"
    q.write_text(text.replace("vr_n17              =  9.900000e-01", "vr_n17              =  nan"))
    assert "=  nan" in q.read_text()
    with pytest.raises(ValueError):
        plot_step.parse_log(str(q))


def test_corner_from_log_and_argument():
    assert plot_step.resolve_corner("tt", None) == "tt"
    assert plot_step.resolve_corner(None, "ss_hot") == "ss_hot"
    assert plot_step.resolve_corner("tt", "TT") == "tt"
    with pytest.raises(ValueError):
        plot_step.resolve_corner("tt", "ss_hot")
    with pytest.raises(ValueError):
        plot_step.resolve_corner(None, None)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)


def test_command_writes_a_small_png(tmp_path):
    out = tmp_path / "step.png"
    p = run(case("plot_step_ok.log"), str(out), "--corner", "tt")
    assert p.returncode == 0, p.stderr
    head = out.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = struct.unpack(">II", head[16:24])
    assert (w, h) == (800, 500)
    assert out.stat().st_size < 100_000
    assert "min_step_mv = 20.000" in p.stdout


@pytest.mark.parametrize("args", [("plot_step_missing_count.log",), ("plot_step_garbled.log",),
                                  ("plot_step_no_such.log",), ("plot_step_ok.log", "--corner", "ss_hot")])
def test_command_fails_with_one_line(tmp_path, args):
    out = tmp_path / "x.png"
    p = run(case(args[0]), str(out), *args[1:])
    assert p.returncode != 0
    assert len(p.stderr.strip().splitlines()) == 1 and p.stderr.startswith("plot_step: ")
    assert not out.exists()
