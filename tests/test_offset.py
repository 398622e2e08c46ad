"""Offset bench tests

Tests of the offset bench's arithmetic (benches/offset.py): search, SAR, parsing, worst picking, timing."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

CASES = ROOT / "tests" / "cases"


def comparator(off):
    """A fake sense amplifier: DEC = 1 when INP is below INN by more than its offset (vd < off)."""
    return lambda vd: 1 if vd < off else 0


@pytest.mark.parametrize("off_mv", [3.2, -3.2, 0.0, 47.9, -47.9])
def test_bisect_finds_known_offset_of_either_sign(off_mv):
    found = offset.bisect_offset(comparator(off_mv * 1e-3), -64e-3, 64e-3, offset.SEARCH_STEPS)
    assert abs(found * 1e3 - off_mv) <= 0.0625


def test_search_resolution_is_a_small_part_of_the_residual_row():
    # 0.125 mV: a 24th of the 3 mV residual row, a fifth of the trim's LSB at ss_hot
    assert 2 * offset.WINDOW_MV / 2 ** offset.SEARCH_STEPS <= 0.125
    assert 2 * offset.NARROW_WINDOW_MV / 2 ** offset.NARROW_STEPS <= 0.125


def test_bisect_uses_a_fixed_number_of_decisions():
    calls = []
    offset.bisect_offset(lambda vd: calls.append(vd) or (1 if vd < 1e-3 else 0), -64e-3, 64e-3, 12)
    assert len(calls) == 12


@pytest.mark.parametrize("off_mv", [70.0, -70.0])
def test_bisect_raises_outside_the_window(off_mv):
    with pytest.raises(offset.OutsideWindow):
        offset.bisect_offset(comparator(off_mv * 1e-3), -64e-3, 64e-3, 12)


def test_bisect_rejects_a_swapped_comparator():
    # DEC = 1 for INP above INN is the wrong sense: the search runs into a window end and raises
    swapped = lambda vd: 1 if vd > 3.2e-3 else 0  # noqa: E731
    with pytest.raises(offset.OutsideWindow):
        offset.bisect_offset(swapped, -64e-3, 64e-3, 12)


def test_bisect_rejects_a_non_binary_decision():
    with pytest.raises(offset.BenchError):
        offset.bisect_offset(lambda vd: None, -64e-3, 64e-3, 12)


def linear_trim(raw_mv, lsb_mv):
    """Offset against code: a higher code pushes toward DEC = 1, so the offset grows with the code."""
    return lambda code: (raw_mv + (code - 32) * lsb_mv) * 1e-3


@pytest.mark.parametrize("raw_mv, expected", [(5.0, 22), (-5.0, 42), (40.0, 0), (-40.0, 63), (0.2, 31)])
def test_sar_lands_on_the_largest_code_with_offset_not_above_zero(raw_mv, expected):
    off = linear_trim(raw_mv, 0.5)
    code = offset.sar_search(lambda c: 1 if 0.0 < off(c) else 0)
    assert code == expected
    assert off(code) <= 0 or code == 0
    assert code == 63 or off(code + 1) > 0


def test_sar_sets_bits_msb_first_from_code_zero():
    tried = []
    offset.sar_search(lambda c: tried.append(c) or 0)
    assert tried == [32, 48, 56, 60, 62, 63]
    tried.clear()
    offset.sar_search(lambda c: tried.append(c) or 1)
    assert tried == [32, 16, 8, 4, 2, 1]


def test_worst_abs_picks_the_largest_magnitude_in_any_order():
    assert offset.worst_abs([1.0, -3.0, 2.0]) == 3.0
    assert offset.worst_abs([-3.0, 1.0]) == 3.0
    assert offset.worst_abs([1.0, -3.0]) == 3.0
    assert offset.worst_abs([2.5, 0.5]) == 2.5
    assert offset.worst_abs([0.5, 2.5]) == 2.5


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_abs_rejects_empty_or_non_finite(bad):
    with pytest.raises(offset.BenchError):
        offset.worst_abs(bad)


def test_trim_range_takes_the_smaller_reach_in_either_order():
    assert offset.trim_range(-20e-3, 1e-3, 18e-3) == pytest.approx(17e-3)
    assert offset.trim_range(-16e-3, 1e-3, 22e-3) == pytest.approx(17e-3)


def test_reach_ratio_low_over_top():
    assert offset.reach_ratio(-10e-3, 10e-3, -20e-3, 20e-3) == pytest.approx(0.5)
    assert offset.reach_ratio(-20e-3, 20e-3, -10e-3, 10e-3) == pytest.approx(2.0)
    with pytest.raises(offset.BenchError):
        offset.reach_ratio(-1e-3, 1e-3, 5e-3, 5e-3)


def test_count_step_and_levels():
    assert offset.count_step(1.0) * 1e3 == pytest.approx(28.125)
    assert offset.count_step(1.32) * 1e3 == pytest.approx(30.0)
    assert offset.input_levels(1.0, -2e-3) == pytest.approx((0.998, 1.0))
    assert offset.input_levels(1.0, 2e-3) == pytest.approx((1.0, 0.998))


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_parse_values_reads_known_output():
    values = offset.parse_values(lines("offset_print_ok.txt"), ("dd", "dop", "don"))
    assert values == {"dd": pytest.approx(0.9999), "dop": pytest.approx(0.998), "don": pytest.approx(0.0012)}


@pytest.mark.parametrize("name", ["offset_print_missing.txt", "offset_print_garbled.txt", "offset_print_error.txt"])
def test_parse_values_rejects_missing_garbled_or_failed_output(name):
    with pytest.raises(offset.BenchError):
        offset.parse_values(lines(name), ("dd", "dop", "don"))


def test_parse_values_rejects_a_missing_file():
    with pytest.raises(OSError):
        lines("offset_print_absent.txt")


def test_decision_reads_clean_outcomes_of_both_signs():
    assert offset.decision({"dd": 1.0, "dop": 1.0, "don": 0.0}, 1.0) == 1
    assert offset.decision({"dd": 0.0, "dop": 0.0, "don": 1.0}, 1.0) == 0


def test_decision_rejects_inconsistent_or_unevaluated_latches():
    with pytest.raises(offset.BenchError):
        offset.decision({"dd": 1.0, "dop": 0.0, "don": 1.0}, 1.0, final=True)  # DEC against the latch
    with pytest.raises(offset.BenchError):
        offset.decision({"dd": 0.0, "dop": 0.99, "don": 0.98}, 1.0)  # never evaluated


def test_decision_waits_for_an_output_latch_behind_a_late_split():
    # OP, ON split just before the read, DEC still at its old level: look again, in either sense
    assert offset.decision({"dd": 1.0, "dop": 0.0, "don": 1.0}, 1.0) is None
    assert offset.decision({"dd": 0.0, "dop": 1.0, "don": 0.0}, 1.0) is None
    # after the long look the same disagreement is a fault
    with pytest.raises(offset.BenchError):
        offset.decision({"dd": 0.0, "dop": 1.0, "don": 0.0}, 1.0, final=True)


def test_decision_still_resolving_waits_then_reads_the_sign():
    values = {"dd": 0.0, "dop": 0.45, "don": 0.40}
    assert offset.decision(values, 1.0) is None
    assert offset.decision(values, 1.0, final=True) == 1
    assert offset.decision({"dd": 0.0, "dop": 0.40, "don": 0.45}, 1.0, final=True) == 0


def ramp(t, t0, t1, v0, v1):
    if t <= t0:
        return v0
    if t >= t1:
        return v1
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def write_wave(path):
    """SAE rises 1.00 to 1.05 ns, DEC 1.50 to 1.60 ns (delay 525 ps); supply current -20 uA from 2 to 3 ns."""
    with open(path, "w") as f:
        for k in range(401):
            t = k * 1e-11
            isa = -20e-6 if 2e-9 <= t + 1e-15 and t <= 3e-9 + 1e-15 else 0.0
            f.write(f" {t:.6e}  {ramp(t, 1e-9, 1.05e-9, 0, 1):.6e}  {t:.6e}  {ramp(t, 1.5e-9, 1.6e-9, 0, 1):.6e}"
                    f"  {t:.6e}  {isa:.6e}\n")


def test_timing_and_energy_of_a_known_waveform(tmp_path):
    wave = tmp_path / "timing.dat"
    write_wave(wave)
    time, (sae, dec, isa) = offset.read_table(wave, 3)
    t_sae = offset.crossing(time, sae, 0.5, True)
    t_dec = offset.crossing(time, dec, 0.5, True, after=t_sae)
    assert (t_dec - t_sae) * 1e12 == pytest.approx(525, abs=1)
    with pytest.raises(offset.BenchError):
        offset.crossing(time, dec, 0.5, False, after=t_sae)  # a swapped edge is not found
    energy = -offset.integrate(time, isa, 1.5e-9, 3.5e-9) * 1.0
    assert energy * 1e15 == pytest.approx(20, rel=0.02)


def test_read_table_rejects_missing_or_garbled_files(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.read_table(tmp_path / "absent.dat", 3)
    with pytest.raises(offset.BenchError):
        offset.read_table(CASES / "offset_timing_garbled.dat", 3)


def test_opposite_extremes():
    assert offset.opposite(85, offset.TEMP_EXTREMES) == [-20.0]
    assert offset.opposite(-20, offset.TEMP_EXTREMES) == [85.0]
    assert offset.opposite(27, offset.TEMP_EXTREMES) == [-20.0, 85.0]
    assert offset.opposite(1.0, offset.VDD_EXTREMES) == [1.32]


def test_recal_moves_stay_inside_the_range():
    # hot end: 10 K down; 1.0 V: 5 % up
    assert offset.recal_moves(85.0, 1.0) == pytest.approx((75.0, 1.05))
    # cold end: 10 K up; 1.32 V: 5 % down, since 1.386 V leaves the range
    assert offset.recal_moves(-20.0, 1.32) == pytest.approx((-10.0, 1.254))
    # inside: 10 K down, 5 % up
    assert offset.recal_moves(27.0, 1.2) == pytest.approx((17.0, 1.26))
    # -15 C: -25 C leaves the range, so up
    assert offset.recal_moves(-15.0, 1.0) == pytest.approx((-5.0, 1.05))


def test_recal_moves_reject_a_point_outside_the_range():
    with pytest.raises(ValueError):
        offset.recal_moves(27.0, 1.5)
    with pytest.raises(ValueError):
        offset.recal_moves(120.0, 1.2)


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert offset.main() != 0


def test_main_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert offset.main() != 0


def test_main_fails_when_the_netlist_lacks_the_cell(monkeypatch, tmp_path):
    # ngspice runs here: a deck whose sense_amp is missing must fail the run, not print figures
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no sense_amp here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert offset.main() != 0


@pytest.mark.parametrize("seed, expected", [("", False), ("  ", False), ("7", True), ("40", True)])
def test_sample_runs_are_told_by_the_seed(seed, expected):
    assert offset.is_sample(seed) is expected


@pytest.mark.parametrize("seed", ["x", "-1", "1.5"])
def test_a_garbled_seed_fails(seed):
    with pytest.raises(ValueError):
        offset.is_sample(seed)
