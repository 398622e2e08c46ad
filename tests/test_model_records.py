"""Tests of the model's long records (benches/model_records.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_records as mr  # noqa: E402


def lin_lines(step=lambda p, s: 0.02, skip=None):
    lines = []
    for p in range(17):
        v = 1.2
        for s in range(p + 1):
            if (p, s) != skip:
                lines.append(f"lin {p} {s} {v:.9f}")
            v -= step(p, s + 1)
    return lines + ["dec 16 1 2 8.5", "dec 3 2 1 -1.25", "dec 2 1 2 4.0"]


def test_linearity_of_a_straight_column_and_the_least_margin():
    vc, dec = mr.parse_linearity(lin_lines())
    figs = mr.linearity_figures(vc)
    assert figs[16] == pytest.approx((0.02, 0.02, 0.0), abs=1e-9)
    assert min(dec, key=lambda d: d[3]) == (3, 2, 1, -1.25)


def test_linearity_finds_a_bent_step_either_way():
    # one step of 40 mV (or 0) at S = 8 among 20 mV steps: the INL against the line through both ends
    for big, least, largest in ((0.04, 0.02, 0.04), (0.0, 0.0, 0.02)):
        vc, _ = mr.parse_linearity(lin_lines(lambda p, s: big if (p == 16 and s == 8) else 0.02))
        lo, hi, inl = mr.linearity_figures(vc)[16]
        assert (lo, hi) == pytest.approx((least, largest), abs=1e-9)
        assert inl == pytest.approx(abs(big - 0.02) * 8 / 16 / ((0.02 * 15 + big) / 16), rel=1e-6)


def test_linearity_refuses_a_gap_a_repeat_or_a_rising_bitline():
    with pytest.raises(mr.RecordError):
        mr.parse_linearity(lin_lines(skip=(9, 4)))
    with pytest.raises(mr.RecordError):
        mr.parse_linearity(lin_lines() + ["lin 3 1 1.0"])
    vc, _ = mr.parse_linearity(lin_lines(lambda p, s: -0.02))
    with pytest.raises(mr.RecordError):
        mr.linearity_figures(vc)


def test_calibration_summary_and_a_garbled_one():
    r = mr.parse_calibration(["x", "cal samples 100 max_res0_mv 0.8 max_res15_mv 3.5 over3 2 code_min 5 code_max 60 "
                                   "saturated 0"])
    assert r["samples"] == 100 and r["max_res15_mv"] == 3.5 and r["over3"] == 2
    with pytest.raises(mr.RecordError):
        mr.parse_calibration(["cal samples 100 max_res0_mv x max_res15_mv 3.5 over3 2 code_min 5 code_max 60"])


def test_write_section_replaces_only_its_own_block(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("# Doc\n\ntext\n")
    mr.write_section(doc, "linearity", "first")
    mr.write_section(doc, "calibration", "cal")
    mr.write_section(doc, "linearity", "second")
    text = doc.read_text()
    assert "first" not in text and "second" in text and "cal" in text and text.startswith("# Doc\n\ntext\n")


def test_params_origin_joins_the_leading_comments_and_refuses_none(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# made at ss_hot:\n# nominal devices.\nvdd = 1.0\n# later\n")
    assert mr.params_origin(path) == "made at ss_hot: nominal devices"
    path.write_text("vdd = 1.0\n")
    with pytest.raises(mr.RecordError):
        mr.params_origin(path)
