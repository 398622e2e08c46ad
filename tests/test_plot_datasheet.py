# Datasheet plots: parsers
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import plot_datasheet as pd  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def case(name):
    return os.path.join(CASES, name)


def spec_with(tmp_path, energy=None, offsets=()):
    spec = tmp_path / "spec"
    if energy:
        (spec / "energy" / "tt").mkdir(parents=True)
        shutil.copy(case(energy), spec / "energy" / "tt" / "run.log")
    for folder, name in offsets:
        d = spec / "offset" / folder
        d.mkdir(parents=True)
        shutil.copy(case(name), d / "command.log")
    return str(spec)


def test_energy_known(tmp_path):
    e = pd.energy(spec_with(tmp_path, energy="energy_ok.log"))
    assert e["e_op_pj"] == pytest.approx(1.09096)
    assert e["e_wl_worst_fj"] == pytest.approx(426.168)
    assert e["e_sa_avg_fj"] == pytest.approx(249.454375)
    assert e["e_wd_avg_fj"] == pytest.approx(-0.00413996875)


@pytest.mark.parametrize("name", ["energy_missing.log", "energy_garbled.log", "energy_twice.log"])
def test_energy_bad(tmp_path, name):
    with pytest.raises(pd.DatasheetError):
        pd.energy(spec_with(tmp_path, energy=name))


def test_energy_no_file(tmp_path):
    with pytest.raises(pd.DatasheetError):
        pd.energy(str(tmp_path))


def test_offset_samples_by_number(tmp_path):
    spec = spec_with(tmp_path, offsets=[("ss_hot_sample_10", "offset_sample_10.log"),
                                        ("ss_hot_sample_2", "offset_sample_2.log"),
                                        ("ss_hot", "offset_sample_10.log")])
    s = pd.offset_samples(spec)
    assert s == [(2, -3.3125, 1.6875), (10, 7.5, 0.25)]


def test_offset_garbled_and_none(tmp_path):
    with pytest.raises(pd.DatasheetError):
        pd.offset_samples(spec_with(tmp_path, offsets=[("ss_hot_sample_1", "offset_garbled.log")]))
    with pytest.raises(pd.DatasheetError):
        pd.offset_samples(spec_with(tmp_path / "b", offsets=[("ss_hot", "offset_sample_2.log")]))


def test_waves_known():
    t, w = pd.waves(case("wave_ok.txt"))
    assert len(t) == 12
    assert t[3] == pytest.approx(3e-9)
    assert w["clk"][5] == pytest.approx(0.05)
    assert w["dec"][11] == pytest.approx(6.11)
    assert w["wlen"][0] == pytest.approx(2.0)


def test_waves_bad(tmp_path):
    with pytest.raises(pd.DatasheetError):
        pd.waves(case("wave_short.txt"))
    with pytest.raises(pd.DatasheetError):
        pd.waves(str(tmp_path / "none.txt"))


def test_corner_table_known():
    text = pd.corner_table(case("values_ok.csv"))
    lines = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]] for ln in text.splitlines()[2:]}
    assert lines["step"][:2] == ["21.5", "16.75"]
    # least and greatest, whatever the order of the samples
    assert lines["residual_offset"][5] == "0.5 .. 4.25 (3)"
    assert lines["trim_recal"][5] == "0.5 .. 4.5 (2)"
    assert lines["pretrim_sigma"][5] == "5.06"


def test_corner_table_bad(tmp_path):
    with pytest.raises(pd.DatasheetError):
        pd.corner_table(case("values_garbled.csv"))
    with pytest.raises(pd.DatasheetError):
        pd.corner_table(str(tmp_path / "values.csv"))


def test_fill_block():
    text = f"head\n{pd.BLOCK_BEGIN}\nold\n{pd.BLOCK_END}\ntail\n"
    out = pd.fill_block(text, "| a |\n", "run X")
    assert out.startswith("head\n" + pd.BLOCK_BEGIN)
    assert "old" not in out and "| a |" in out and "From run X." in out
    assert out.endswith(pd.BLOCK_END + "\ntail\n")
    # again on its own output: the same
    assert pd.fill_block(out, "| a |\n", "run X") == out


@pytest.mark.parametrize("text", ["no markers", f"{pd.BLOCK_END}\n{pd.BLOCK_BEGIN}\n",
                                  f"{pd.BLOCK_BEGIN}\n{pd.BLOCK_BEGIN}\n{pd.BLOCK_END}\n"])
def test_fill_block_bad(text):
    with pytest.raises(pd.DatasheetError):
        pd.fill_block(text, "| a |\n", "run X")
