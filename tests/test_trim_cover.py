"""Tests of benches/trim_cover.py: the trim range against the pre-trim sigma at the least range over corners."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_cover  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = str(CASES / "trim_cover_limits.toml")


@pytest.mark.parametrize("name", ["trim_cover_ok.csv", "trim_cover_reversed.csv"])
def test_least_range_over_corners_in_either_order(name):
    ranges, sigma = trim_cover.read_values(CASES / name)
    least, corner, same = trim_cover.cover(ranges, sigma)
    assert corner == "sf_cold"
    assert least == pytest.approx(2.5)     # 10 / 4, not the typical 20 / 4 nor the inverse
    assert same == pytest.approx(3.0)      # 12 / 4 at ss_hot, the sigma's corner


def test_goal_limit_is_read_from_the_limits_file():
    assert trim_cover.goal_min(LIMITS) == 4.0


def write_pending(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return str(p)


def test_unmet_passes_only_while_listed(tmp_path, capsys):
    csv = str(CASES / "trim_cover_ok.csv")
    listed = write_pending(tmp_path, "trim_cover_corners  tool: reason words here\n")
    assert trim_cover.main([csv, "--limits", LIMITS, "--pending", listed]) == 0
    assert "trim_cover_least_sigmas = 2.5 " in capsys.readouterr().out
    unlisted = write_pending(tmp_path, "other  some reason here\n")
    assert trim_cover.main([csv, "--limits", LIMITS, "--pending", unlisted]) == 1


def test_met_fails_while_still_listed(tmp_path):
    csv = str(CASES / "trim_cover_met.csv")        # least 9 / 2 = 4.5
    listed = write_pending(tmp_path, "trim_cover_corners  tool: reason words here\n")
    assert trim_cover.main([csv, "--limits", LIMITS, "--pending", listed]) == 1
    empty = write_pending(tmp_path, "")
    assert trim_cover.main([csv, "--limits", LIMITS, "--pending", empty]) == 0


@pytest.mark.parametrize("name", ["trim_cover_garbled.csv", "trim_cover_nosigma.csv",
                                  "trim_cover_noheader.csv", "no_such_file.csv"])
def test_garbled_or_missing_input_fails(name):
    assert trim_cover.main([str(CASES / name), "--limits", LIMITS]) == 2


def test_missing_goal_fails(tmp_path):
    lim = tmp_path / "limits.toml"
    lim.write_text('kind = "models"\n')
    assert trim_cover.main([str(CASES / "trim_cover_ok.csv"), "--limits", str(lim)]) == 2
