"""Tests of the yield bench (benches/model_yield.py) and of the yield testbench (model/tb_yield.sv, in Icarus)."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
import model_yield  # noqa: E402
from test_model import params_text  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- mismatch header

def test_mismatch_header_sets_sections_and_seed():
    text = (CASES / "yield_header_ss_hot.spice").read_text()
    out = model_yield.mismatch_header(text, 7101)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in out
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in out
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in out
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in out
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in out          # the diode library has no such section
    assert ".option seed=7101 method=gear" in out
    assert "seed=1 " not in out
    # a header that already has them keeps one suffix
    assert "_mismatch_mismatch" not in model_yield.mismatch_header(out, 3)


@pytest.mark.parametrize("case", ["yield_header_noseed.spice", "yield_header_nomos.spice"])
def test_mismatch_header_refuses_a_header_without_seed_or_mos(case):
    with pytest.raises(model.BenchError):
        model_yield.mismatch_header((CASES / case).read_text(), 5)


# ---------------------------------------------------------------- sigmas

def test_pooled_sigma_removes_each_group_mean():
    # two groups at different means (a common pulse), each +-3 % about its own mean
    g1 = [0.97, 1.03, 0.97, 1.03]
    g2 = [2 * 0.97, 2 * 1.03, 2 * 0.97, 2 * 1.03]
    assert model_yield.pooled_sigma([g1, g2]) == pytest.approx(0.03 * (8 / 6) ** 0.5)
    # the groups' own spread, not their difference: a factor of 2 in the spread doubles it
    g3 = [0.94, 1.06, 0.94, 1.06]
    assert model_yield.pooled_sigma([g3, g3]) == pytest.approx(2 * model_yield.pooled_sigma([g1, g1]))


@pytest.mark.parametrize("groups", [[[1.0]], [[0.0, 0.0]], [[1.0, float("nan")]]])
def test_pooled_sigma_refuses_unusable_groups(groups):
    with pytest.raises(model.BenchError):
        model_yield.pooled_sigma(groups)


def test_sample_sigma():
    assert model_yield.sample_sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    with pytest.raises(model.BenchError):
        model_yield.sample_sigma([1.0])


# ---------------------------------------------------------------- results

def test_read_yield_and_combine_in_either_order():
    a = model_yield.read_yield(["sample seed 4 code 30 wrong 2", "samples 5000 failed 3 wrong 4 least_margin_mv -1.5"])
    b = model_yield.read_yield(["samples 5000 failed 0 wrong 0 least_margin_mv 2.25"])
    for parts in ([a, b], [b, a]):
        r = model_yield.combine(parts)
        assert r["samples"] == 10000 and r["failed"] == 3 and r["wrong"] == 4
        assert r["least"] == -1.5
        assert r["yield_pct"] == pytest.approx(99.97)


@pytest.mark.parametrize("lines", [[], ["samples 10 failed 0 wrong 0 least_margin_mv 1",
                                        "samples 10 failed 0 wrong 0 least_margin_mv 1"],
                                   ["samples 10 failed x wrong 0 least_margin_mv 1"]])
def test_read_yield_refuses_no_twice_or_garbled_summary(lines):
    with pytest.raises(model.BenchError):
        model_yield.read_yield(lines)


# ---------------------------------------------------------------- the yield testbench in Icarus

def run_tb(tmp_path, text, samples=20):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    path = tmp_path / "p.txt"
    path.write_text(text)
    vvp = tmp_path / "y.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model.MODEL_SRC), str(model_yield.TB)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", "+first_seed=1", f"+samples={samples}"],
                         capture_output=True, text=True)
    return out.stdout + out.stderr


SIGMAS = "sigma_cell = {c}\nsigma_offset_mv = {o}\nsigma_shift_mv = {s}\n"


def test_tb_yield_nominal_column_decides_every_case(tmp_path):
    # 20 mV a count, no mismatch: every decision right, least margin half a step less the trim's quantisation
    out = run_tb(tmp_path, params_text() + SIGMAS.format(c=0, o=0, s=0))
    samples, failed, wrong, least = model_yield.read_yield(out.splitlines())
    assert (samples, failed, wrong) == (20, 0, 0)
    assert 18.0 < least <= 20.0


def test_tb_yield_a_large_shift_fails_most_samples(tmp_path):
    # a common-mode shift of sigma 40 mV (two counts) after trim: many samples decide some case wrong
    out = run_tb(tmp_path, params_text() + SIGMAS.format(c=0, o=0, s=40), samples=40)
    samples, failed, wrong, least = model_yield.read_yield(out.splitlines())
    assert failed >= 10 and wrong > failed and least < 0


def test_tb_yield_a_large_offset_is_trimmed_away(tmp_path):
    # 10 mV of pre-trim sigma, within the 31 mV reach of a 1 mV step: the search nulls it
    out = run_tb(tmp_path, params_text() + SIGMAS.format(c=0, o=10, s=0))
    assert model_yield.read_yield(out.splitlines())[1] == 0


def test_tb_yield_stops_without_sigmas(tmp_path):
    out = run_tb(tmp_path, params_text())
    assert "FATAL" in out
    with pytest.raises(model.BenchError):
        model_yield.read_yield(out.splitlines())
