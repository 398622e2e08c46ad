"""Kit rule tests

Tests of layout/kit_rules.py on small layouts with known answers. Each case in tests/cases/kit_rules_*.txt
lists rectangles ("LAYER x0 y0 x1 y1", um) or a polygon ("poly LAYER x y x y ..."); the test writes it into
a GDS. LU.b: N+ 15 um (pass) and 25 um (fail) from a tie, the worst of 5 and 18 um in both orders, N+ in a
well ignored, N+ with no tie. Wide-line spacing: Metal1 0.22 um (0.20 fails), a run under 1 um, lines not
wider than the bound, the least of 0.21 and 0.25 um on either side, a plate's 0.6 um; Metal3 0.24 um;
TopMetal2 5 um. A missing, a truncated, an empty and a non-Manhattan layout must fail."""
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import kit_rules  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "layout", "kit_rules.py")


def shapes(name, reverse=False, mirror=False):
    rows = []
    with open(os.path.join(CASES, name)) as f:
        for line in f:
            line = line.split("#")[0].split()
            if line:
                rows.append(line)
    if reverse:
        rows.reverse()
    return rows, mirror


def write_gds(tmp_path, name, reverse=False, mirror=False):
    rows, _ = shapes(name, reverse)
    cell = gdstk.Cell("case")
    s = -1 if mirror else 1
    for row in rows:
        if row[0] == "poly":
            lay, dt = kit_rules.LAYER[row[1]]
            xy = list(map(float, row[2:]))
            pts = [(s * xy[i], xy[i + 1]) for i in range(0, len(xy), 2)]
            cell.add(gdstk.Polygon(pts, layer=lay, datatype=dt))
        else:
            lay, dt = kit_rules.LAYER[row[0]]
            x0, y0, x1, y1 = map(float, row[1:])
            cell.add(gdstk.rectangle((s * x0, y0), (s * x1, y1), layer=lay, datatype=dt))
    lib = gdstk.Library()
    lib.add(cell)
    path = tmp_path / (name.replace(".txt", "") + ("_r" if reverse else "") + ("_m" if mirror else "") + ".gds")
    lib.write_gds(str(path))
    return str(path)


def rows_of(tmp_path, name, **kw):
    return {rule: (text, ok) for rule, text, ok in kit_rules.check(write_gds(tmp_path, name, **kw))}


def figure(text):
    return float(text.split(" = ")[1].split()[0])


# ---- LU.b
def test_lub_pass_known_distance(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_lub_pass.txt")["LU.b"]
    assert ok
    assert figure(text) == pytest.approx(15.0, abs=0.01)


def test_lub_fail_known_distance(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_lub_fail.txt")["LU.b"]
    assert not ok
    assert figure(text) == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("mirror", [False, True])
def test_lub_worst_of_two_both_orders(tmp_path, reverse, mirror):
    text, ok = rows_of(tmp_path, "kit_rules_lub_two.txt", reverse=reverse, mirror=mirror)["LU.b"]
    assert ok
    assert figure(text) == pytest.approx(18.0, abs=0.01)


def test_lub_no_tie_fails(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_lub_notie.txt")["LU.b"]
    assert not ok


def test_lub_nothing_to_check_in_metal_only(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_m1_pass.txt")["LU.b"]
    assert ok and "no N+" in text


# ---- wide-line spacing
def test_m1_fail_known_space(tmp_path):
    r = rows_of(tmp_path, "kit_rules_m1_fail.txt")
    text, ok = r["M1.e"]
    assert not ok
    assert figure(text) == pytest.approx(0.20, abs=1e-3)
    assert r["M1.f"][1] and r["M2.e"][1]


def test_m1_pass_known_space(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_m1_pass.txt")["M1.e"]
    assert ok
    assert figure(text) == pytest.approx(0.22, abs=1e-3)


def test_m1_short_run_not_checked(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_m1_short.txt")["M1.e"]
    assert ok and "no line" in text


def test_m1_narrow_lines_not_checked(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_m1_narrow.txt")["M1.e"]
    assert ok and "no line" in text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("mirror", [False, True])
def test_m1_least_of_two_both_orders(tmp_path, reverse, mirror):
    text, ok = rows_of(tmp_path, "kit_rules_m1_two.txt", reverse=reverse, mirror=mirror)["M1.e"]
    assert not ok
    assert figure(text) == pytest.approx(0.21, abs=1e-3)


def test_m1_plate_needs_0p6(tmp_path):
    r = rows_of(tmp_path, "kit_rules_m1_plate.txt")
    assert r["M1.e"][1]
    text, ok = r["M1.f"]
    assert not ok
    assert figure(text) == pytest.approx(0.5, abs=1e-3)


def test_m3_fail_and_pass(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_m3_fail.txt")["M3.e"]
    assert not ok and figure(text) == pytest.approx(0.23, abs=1e-3)
    text, ok = rows_of(tmp_path, "kit_rules_m3_pass.txt")["M3.e"]
    assert ok and figure(text) == pytest.approx(0.24, abs=1e-3)


def test_m3_not_wider_than_bound(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_m3_narrow.txt")["M3.e"]
    assert ok and "no line" in text


def test_rotated_case_same_answer(tmp_path):
    # the Metal3 failing case turned by 90 degrees: the same space along y
    rows, _ = shapes("kit_rules_m3_fail.txt")
    cell = gdstk.Cell("case")
    for row in rows:
        x0, y0, x1, y1 = map(float, row[1:])
        cell.add(gdstk.rectangle((y0, x0), (y1, x1), layer=30, datatype=0))
    lib = gdstk.Library()
    lib.add(cell)
    path = str(tmp_path / "rot.gds")
    lib.write_gds(path)
    r = {rule: (text, ok) for rule, text, ok in kit_rules.check(path)}
    assert not r["M3.e"][1] and figure(r["M3.e"][0]) == pytest.approx(0.23, abs=1e-3)


def test_tm2(tmp_path):
    text, ok = rows_of(tmp_path, "kit_rules_tm2_fail.txt")["TM2.bR"]
    assert not ok and figure(text) == pytest.approx(4.0, abs=1e-3)
    text, ok = rows_of(tmp_path, "kit_rules_tm2_pass.txt")["TM2.bR"]
    assert ok and figure(text) == pytest.approx(5.0, abs=1e-3)


# ---- inputs that cannot be measured
def test_missing_file_fails(tmp_path):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.check(str(tmp_path / "none.gds"))


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path, "kit_rules_m1_pass.txt")
    data = open(path, "rb").read()
    bad = tmp_path / "truncated.gds"
    bad.write_bytes(data[: len(data) // 2])
    with pytest.raises(kit_rules.RuleError):
        kit_rules.check(str(bad))


def test_empty_cell_fails(tmp_path):
    lib = gdstk.Library()
    lib.add(gdstk.Cell("empty"))
    path = str(tmp_path / "empty.gds")
    lib.write_gds(path)
    with pytest.raises(kit_rules.RuleError):
        kit_rules.check(path)


def test_slanted_edge_fails(tmp_path):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.check(write_gds(tmp_path, "kit_rules_slant.txt"))


def test_command_exit_codes(tmp_path):
    good = write_gds(tmp_path, "kit_rules_m1_pass.txt")
    bad = write_gds(tmp_path, "kit_rules_m1_fail.txt")
    run = lambda *a: subprocess.run([sys.executable, SCRIPT, *a], capture_output=True, text=True)  # noqa: E731
    assert run(good).returncode == 0
    r = run(good, bad)
    assert r.returncode == 1 and "FAIL" in r.stdout
    assert run(str(tmp_path / "none.gds")).returncode == 1


@pytest.mark.parametrize("mirror", [False, True])
def test_m1_both_lines_wide(tmp_path, mirror):
    # both lines wider than 0.3 um: still a wide-line space
    text, ok = rows_of(tmp_path, "kit_rules_m1_bothwide.txt", mirror=mirror)["M1.e"]
    assert not ok
    assert figure(text) == pytest.approx(0.205, abs=1e-3)
