"""Tests of the logic bench's log reading and totals (benches/logic.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_passing_bench_log_gives_its_counts():
    got = logic.parse_log(text("logic_tb_pass.log"), logic.LOGIC_FIGURES, "failures", 0)
    assert got["failures"] == 0
    assert got["commands"] == 1199
    assert got["checked"] == 776
    assert got["searches"] == 95
    assert got["resets"] == 24


def test_failing_bench_log_gives_its_failure_count():
    got = logic.parse_log(text("logic_tb_fail.log"), logic.LOGIC_FIGURES, "failures", 1)
    assert got["failures"] == 3
    assert got["commands"] == 820


def test_reset_logs_give_unknown_outputs():
    assert logic.parse_log(text("logic_reset_pass.log"), logic.RESET_FIGURES, "unknown_outputs", 0)["unknown_outputs"] == 0
    got = logic.parse_log(text("logic_reset_fail.log"), logic.RESET_FIGURES, "unknown_outputs", 1)
    assert got["unknown_outputs"] == 2
    assert got["edges"] == 8107


@pytest.mark.parametrize("name", ["logic_tb_garbled.log", "logic_tb_missing.log", "logic_tb_twice.log"])
def test_garbled_missing_or_repeated_bench_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_log(text(name), logic.LOGIC_FIGURES, "failures", 1)
    with pytest.raises(logic.BenchError):
        logic.parse_log(text(name), logic.LOGIC_FIGURES, "failures", 0)


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_log("", logic.LOGIC_FIGURES, "failures", 0)


def test_status_must_agree_with_the_log():
    # a PASS log from a run that exited non-zero, a FAIL log from a run that exited 0
    with pytest.raises(logic.BenchError):
        logic.parse_log(text("logic_tb_pass.log"), logic.LOGIC_FIGURES, "failures", 1)
    with pytest.raises(logic.BenchError):
        logic.parse_log(text("logic_tb_fail.log"), logic.LOGIC_FIGURES, "failures", 0)


def test_fail_with_no_count_is_no_figure():
    # the reset test's coverage stop: FAIL with unknown_outputs = 0 must not read as a clean 0
    with pytest.raises(logic.BenchError):
        logic.parse_log(text("logic_reset_coverage.log"), logic.RESET_FIGURES, "unknown_outputs", 1)


def test_figure_after_the_verdict_fails():
    bad = text("logic_reset_pass.log").replace("PASS\n", "") + "PASS\nunknown_outputs = 0\n"
    with pytest.raises(logic.BenchError):
        logic.parse_log(bad, logic.RESET_FIGURES, "unknown_outputs", 0)


def test_negative_or_fractional_count_fails():
    for value in ("-1", "0.5", "1e3"):
        bad = text("logic_tb_pass.log").replace("failures = 0", f"failures = {value}")
        with pytest.raises(logic.BenchError):
            logic.parse_log(bad, logic.LOGIC_FIGURES, "failures", 0)


def fake_runs(monkeypatch, logic_failures, reset_unknown):
    """Replace build and run: each tb_logic run returns the next failure count, each tb_reset run the next
    unknown_outputs count, every other figure 1."""
    counts = {"tb_logic": list(logic_failures), "tb_reset": list(reset_unknown)}
    monkeypatch.setattr(logic, "build", lambda folder, top, cal_every: folder / f"{top}.vvp")

    def run(folder, vvp, name, args, figures, verdict_figure):
        top = "tb_logic" if name.startswith("tb_logic") else "tb_reset"
        out = dict.fromkeys(figures, 1)
        out[verdict_figure] = counts[top].pop(0)
        return out

    monkeypatch.setattr(logic, "run", run)
    monkeypatch.setattr(logic, "LOGIC_RUNS", tuple((i, 0.0, 5) for i in range(len(logic_failures))))
    monkeypatch.setattr(logic, "RESET_RUNS", tuple((i, 5) for i in range(len(reset_unknown))))


def figures(out):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.strip().splitlines()}


@pytest.mark.parametrize("order", [(5, 0, 2), (0, 2, 5)])
def test_failures_are_summed_over_the_runs(monkeypatch, tmp_path, capsys, order):
    fake_runs(monkeypatch, order, (0, 3))
    assert logic.main(["--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["failures"] == 7
    assert got["unknown_outputs"] == 3
    assert got["runs"] == 5
    assert got["commands"] == 3


def test_a_failed_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "build", lambda folder, top, cal_every: folder / f"{top}.vvp")

    def run(*args):
        raise logic.BenchError("tb_logic_seed1: no line for failures")

    monkeypatch.setattr(logic, "run", run)
    assert logic.main(["--dir", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    assert logic.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not installed" in captured.err


def test_missing_source_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + ("rtl/no_such_file.sv",))
    assert logic.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no_such_file.sv" in captured.err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2
    assert capsys.readouterr().out == ""


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    # a real iverilog run on a bench that does not compile: no figure, exit 1
    monkeypatch.setattr(logic, "SOURCES", ())
    monkeypatch.setattr(logic, "BENCHES", {"tb_logic": "tests/cases/logic_broken_tb.sv", "tb_reset": "tests/cases/logic_broken_tb.sv"})
    assert logic.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog failed on tb_logic" in captured.err


def test_run_that_stops_before_its_summary_fails(monkeypatch, tmp_path, capsys):
    # real iverilog and vvp runs: the bench prints failures = 0, then stops with no summary and no verdict
    monkeypatch.setattr(logic, "SOURCES", ())
    monkeypatch.setattr(logic, "BENCHES", {"tb_logic": "tests/cases/logic_crash_tb.sv", "tb_reset": "tests/cases/logic_crash_tb.sv"})
    vvp = logic.build(tmp_path, "tb_logic", 5)
    with pytest.raises(logic.BenchError):
        logic.run(tmp_path, vvp, "tb_logic_seed1", [], logic.LOGIC_FIGURES, "failures")
    assert logic.main(["--dir", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out
