"""Layout tests

Tests of the drawing script (layout/draw.py) and of the kit LVS wrapper (layout/klayout_lvs.py).
Drawing: each cell has one top cell with every port labelled on metal; a MOS row has the gates, contacts and
junctions that its arguments ask for (a factor of 2 in width or a lost finger shows), narrow devices get
contact pads, bad rows are refused. The sense amplifier has as many trim, pair and tail fingers as
cells/sense_amp.sp asks for and its resistor body at the netlist's size; a trim row puts each group's gate
pad where the group allows and refuses groups that would meet on a Y junction; the resistor is drawn as the
kit's PCell draws it; sizes are read from a netlist in its written forms, and an unreadable length fails.
LVS wrapper: the netlist that the kit's deck reads is written from a cell with known lines
(tests/cases/layout_klvs_cell.sp), a MOS with three nets fails, a poly resistor becomes an R element, the
parts of the sense amplifier come out of cells/sense_amp.sp with their subcircuits, shorted dummies are
dropped from an extracted netlist (and only they), and the deck's verdict is read from logs that match,
mismatch or say nothing, or from reports that are missing."""
import os
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402
import klayout_lvs  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

PORTS = {
    "precharge": {"PRE_B", "BL", "BLB", "VDD", "VSS"},
    "sa_inv": {"A", "Y", "VDD", "VSS"},
    "sa_nand2": {"A", "B", "Y", "VDD", "VSS"},
    "sa_insel": {"INP", "INR", "INB", "RD", "GP", "GN", "VDD", "VSS"},
    "sa_outlatch": {"OP", "ON", "DEC", "VDD", "VSS"},
    "sense_amp": {"INP", "INR", "INB", "RD", "SAE", "T5", "T4", "T3", "T2", "T1", "T0", "DEC", "VDD", "VSS"},
}
METAL_TEXT = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}


def shapes(cell, key):
    return [p for p in cell.polygons if (p.layer, p.datatype) == key]


def boxes(cell, key):
    out = []
    for p in shapes(cell, key):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(out)


# ---- cells
@pytest.mark.parametrize("name", sorted(PORTS))
def test_cell_ports_labelled_on_metal(tmp_path, name):
    draw.main(["--out", str(tmp_path), name])
    lib = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
    tops = lib.top_level()
    assert [c.name for c in tops] == [name]
    top = tops[0]
    labels = {lab.text for lab in top.labels if (lab.layer, lab.texttype) in METAL_TEXT}
    assert labels == PORTS[name]
    # each label sits on a pin shape and a drawn shape of its metal
    for lab in top.labels:
        for dt in (2, 0):
            polys = shapes(top, (lab.layer, dt))
            assert any(gdstk.inside([lab.origin], p)[0] for p in polys), (lab.text, dt)


def test_precharge_devices():
    cell = draw.precharge()
    mim = boxes(cell, draw.LAYER["MIM"])
    assert len(mim) == 2
    for x0, y0, x1, y1 in mim:
        assert (x1 - x0, y1 - y0) == pytest.approx((5.6, 5.6))
    # three PMOS gates of 0.13 um; the channel widths 2, 2 and 1 um
    act = [p for p in shapes(cell, draw.LAYER["Activ"])]
    poly = [p for p in shapes(cell, draw.LAYER["GatPoly"])]
    gates = gdstk.boolean(act, poly, "and")
    dims = sorted((round(b[1][0] - b[0][0], 3), round(b[1][1] - b[0][1], 3))
                  for b in (g.bounding_box() for g in gates))
    assert dims == [(0.13, 1.0), (0.13, 2.0), (0.13, 2.0)]
    # one substrate tie (P+ outside NWell) and one NWell tie
    nw = shapes(cell, draw.LAYER["NWell"])
    psd = shapes(cell, draw.LAYER["pSD"])
    ptie = gdstk.boolean(gdstk.boolean(act, psd, "and"), nw, "not")
    ntie = gdstk.boolean(gdstk.boolean(act, nw, "and"), psd + poly, "not")
    assert len(ptie) == 1 and len(ntie) == 1


def test_mos_row_fingers_and_junctions():
    d = draw.Drawing("t")
    r = d.mos_row(0, 0, 2.0, 0.13, ["S", "D", "S", "D", "S"], ["G"] * 4, "n")
    assert [n for n, _, _ in r["diff"]] == ["S", "D", "S", "D", "S"]
    assert len(r["gate"]) == 4
    # end junctions 0.34, shared 0.38: 2 x 0.34 + 3 x 0.38 + 4 x 0.13
    assert r["x1"] == pytest.approx(0.68 + 1.14 + 0.52)
    # a contact column of 6 on each junction of a 2 um device
    assert len(boxes(d.cell, draw.LAYER["Cont"])) == 5 * 6
    xs = [c for _, c, _ in r["diff"]]
    assert [round(b - a, 3) for a, b in zip(xs, xs[1:])] == [0.51] * 4


def test_mos_row_series_and_narrow():
    d = draw.Drawing("t")
    r = d.mos_row(0, 0, 0.15, 0.13, ["Y", None, "VSS"], ["A", "B"], "n")
    assert r["diff"][1][0] is None and r["diff"][1][2] is None
    # two contact pads of 0.3 um on a 0.15 um channel, and one contact each
    assert len(boxes(d.cell, draw.LAYER["Cont"])) == 2
    pads = [b for b in boxes(d.cell, draw.LAYER["Activ"]) if round(b[3] - b[1], 3) == 0.3]
    assert len(pads) == 2
    assert (r["y0"], r["y1"]) == pytest.approx((-0.075, 0.225))
    # end junctions 0.37 (pad and Gat.d), the uncontacted one 0.18 (Gat.b)
    assert r["x1"] == pytest.approx(0.37 + 0.13 + 0.18 + 0.13 + 0.37)


def test_mos_row_p_implant():
    d = draw.Drawing("t")
    d.mos_row(0, 0, 1.0, 0.13, ["S", "D"], ["G"], "p")
    (x0, y0, x1, y1), = boxes(d.cell, draw.LAYER["pSD"])
    assert (x0, y0, x1, y1) == pytest.approx((-0.18, -0.3, 0.81 + 0.18, 1.3))


@pytest.mark.parametrize("diffs,gates,kind", [
    (["S", "D"], ["G", "G"], "n"),          # one diffusion short
    ([None, "D"], ["G"], "n"),              # uncontacted end
    (["S", "D"], ["G"], "x"),               # unknown kind
])
def test_mos_row_refuses(diffs, gates, kind):
    with pytest.raises(ValueError):
        draw.Drawing("t").mos_row(0, 0, 1.0, 0.13, diffs, gates, kind)


def test_gate_cap_unit():
    d = draw.Drawing("t")
    pins = draw.gate_cap(d, 0, 0, 4)
    act = shapes(d.cell, draw.LAYER["Activ"])
    poly = shapes(d.cell, draw.LAYER["GatPoly"])
    gates = gdstk.boolean(act, poly, "and")
    widths = sorted(round(g.bounding_box()[1][1] - g.bounding_box()[0][1], 3) for g in gates)
    assert widths == [0.15] * 4
    assert pins["G"][1] > pins["S"][3]            # gate above, junctions below


def test_router_refuses_close_pins():
    d = draw.Drawing("t")
    with pytest.raises(ValueError):
        draw.route(d, {"A": [(0.0, 1.0, "m1"), (0.3, 1.0, "m1")]}, 6.0)


def test_router_shares_tracks_of_disjoint_nets():
    d = draw.Drawing("t")
    out = draw.route(d, {"A": [(0.0, 1.0, "m1"), (1.0, 1.0, "m1")],
                         "B": [(2.0, 1.0, "m1"), (3.0, 1.0, "m1")],
                         "C": [(0.5, 1.0, "m1"), (2.5, 1.0, "m1")]}, 6.0)
    assert out["A"][1] == out["B"][1] != out["C"][1]


# ---- kit LVS wrapper
def test_kit_netlist_known_lines():
    with open(os.path.join(CASES, "layout_klvs_cell.sp")) as f:
        net = klayout_lvs.kit_netlist(f.read()).splitlines()
    assert net[0] == ".subckt cellx A B Y VDD VSS"
    assert net[1] == ("MN1 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p "
                      "ps=1.28u pd=1.28u")
    assert net[2].startswith("MP1 Y A VDD VDD sg13_lv_pmos w=0.45u")
    assert net[3] == "CC1 Y VSS cap_cmim w=5.6u l=5.6u"
    assert net[4] == "XI1 n1 B VDD VSS own_inv"
    assert net[5] == ".ends cellx"
    assert not any("cparasitic" in ln for ln in net)


def test_kit_netlist_short_mos_fails():
    with open(os.path.join(CASES, "layout_klvs_short_mos.sp")) as f:
        text = f.read()
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.kit_netlist(text)


def test_kit_netlist_leading_continuation_fails():
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.kit_netlist("+ w=1u\n")


def test_parts_of_sense_amp():
    with open(os.path.join(ROOT, "cells", "sense_amp.sp")) as f:
        text = f.read()
    latch = klayout_lvs.part_netlist(text, "sa_outlatch")
    assert ".subckt sa_inv Y A VDD VSS" in latch and ".subckt sa_nand2 Y A B VDD VSS" in latch
    assert ".subckt sa_outlatch OP ON DEC VDD VSS" in latch
    assert sum(ln.startswith(("XB", "XL")) for ln in latch.splitlines()) == 6
    sel = klayout_lvs.part_netlist(text, "sa_insel")
    assert sum(ln.startswith("XT") for ln in sel.splitlines()) == 8
    assert ".subckt sa_nand2" not in sel
    inv = klayout_lvs.subckt_netlist(text, "sa_inv")
    assert inv.splitlines()[0] == ".subckt sa_inv Y A VDD VSS" and "sense_amp" not in inv
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.part_netlist(text.replace("XB3 ", "XQ3 "), "sa_outlatch")


def _run_dir(tmp_path, log):
    shutil.copy(os.path.join(CASES, log), tmp_path / "c.log")
    (tmp_path / "c.lvsdb").write_text("#%lvsdb-klayout\n")
    return str(tmp_path)


def test_verdict_match(tmp_path):
    assert "match" in klayout_lvs.verdict(_run_dir(tmp_path, "layout_klvs_match.log"), "c")


@pytest.mark.parametrize("log", ["layout_klvs_mismatch.log", "layout_klvs_noverdict.log"])
def test_verdict_mismatch_or_silent_fails(tmp_path, log):
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.verdict(_run_dir(tmp_path, log), "c")


def test_verdict_missing_report_fails(tmp_path):
    run = _run_dir(tmp_path, "layout_klvs_match.log")
    os.remove(os.path.join(run, "c.lvsdb"))
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.verdict(run, "c")


def test_missing_layout_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "klayout_lvs.py"), "precharge",
                        "--gds", str(tmp_path / "none.gds"), "--run-dir", str(tmp_path / "run")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL" in r.stderr


# ---- sense_amp and its parts
def gate_dims(cell):
    """Sorted (length, width) of every gate (Activ under GatPoly) of a cell."""
    act = shapes(cell, draw.LAYER["Activ"])
    poly = shapes(cell, draw.LAYER["GatPoly"])
    return sorted((round(b[1][0] - b[0][0], 3), round(b[1][1] - b[0][1], 3))
                  for b in (g.bounding_box() for g in gdstk.boolean(act, poly, "and")))


def test_sense_amp_gates_follow_the_netlist():
    cell = draw.sense_amp()
    dims = gate_dims(cell)
    with open(os.path.join(ROOT, "cells", "sense_amp.sp")) as f:
        text = f.read()
    import re
    trim = sum(int(m) for m in re.findall(r"^XS[0-5H][PN] .* ng=(\d+)", text, re.M))
    assert trim == 128
    assert dims.count((0.13, 0.15)) == trim                 # one trim finger each, none lost or doubled
    assert dims.count((0.18, 1.0)) == 32 + 2                # the pair's fingers and its two dummies
    assert dims.count((0.5, 2.0)) == 16                     # the tail current source
    # the bias resistor: one straight PolyRes body of the netlist's size
    body, = boxes(cell, draw.LAYER["PolyRes"])
    w, l = (float(v) * 1e6 for v in re.search(r"^XRB .* w=(\S+) l=(\S+)", text, re.M).groups())
    assert (body[2] - body[0], body[3] - body[1]) == pytest.approx((l, w))


def test_trim_row_groups_and_pads():
    d = draw.Drawing("t")
    r = draw.trim_row(d, 0, 0, [("G0", "Y0", 1), ("G2", "Y2", 4), ("G1", "Y1", 2), ("G9", "Y9", 1)], "X")
    assert gate_dims(d.cell).count((0.13, 0.15)) == 8
    pads = {net: (x, y) for net, x, y, _ in r["pads"]}
    assert set(pads) == {"G0", "G2", "G1", "G9"}
    assert pads["G1"][1] < 0 < pads["G2"][1]               # the inner two-finger group below, the rest above
    assert pads["G0"][0] < 0 < r["x1"] < pads["G9"][0]      # the end singles beyond the row's ends
    assert r["xbar"][3] < pads["G1"][1]                     # the X bar under everything


def test_trim_row_refuses_groups_that_meet_on_y():
    with pytest.raises(ValueError):
        draw.trim_row(draw.Drawing("t"), 0, 0, [("A", "YA", 2), ("B", "YB", 2)], "X")


def test_rhigh_as_the_kit_draws_it():
    d = draw.Drawing("t")
    left, right = d.rhigh(0, 0, 0.5, 24.0)
    body, = boxes(d.cell, draw.LAYER["PolyRes"])
    assert body == pytest.approx((0, 0, 24.0, 0.5))
    assert len(boxes(d.cell, draw.LAYER["Cont"])) == 2
    for lay in ("nSD", "pSD", "EXTBlock", "SalBlock"):
        assert shapes(d.cell, draw.LAYER[lay]), lay
    assert left[2] < 0 and right[0] > 24.0                  # pads on the heads, beyond the body
    with pytest.raises(ValueError):
        draw.Drawing("t").rhigh(0, 0, 0.4, 24.0)


def test_tgate_fingers():
    d = draw.Drawing("t")
    draw.tgate(d, 0, "A", "B", "GN", "GP", nn=3, np_=6)
    assert gate_dims(d.cell) == [(0.13, 1.0)] * 9
    with pytest.raises(ValueError):
        draw.tgate(draw.Drawing("t"), 0, "A", "B", "GN", "GP", nn=1, np_=3)


def test_gate_pads_are_apart():
    d = draw.Drawing("t")
    pads = draw.gate_pads(d, 0, 3.0, 1.0, [0.5, 1.5, 2.5])
    assert len(pads) == 3 and len(boxes(d.cell, draw.LAYER["Metal1"])) == 3
    assert all(b[0] - a[2] >= 0.18 for a, b in zip(pads, pads[1:]))


def test_read_sizes_known():
    sz = draw.read_sizes(os.path.join(CASES, "layout_sizes.sp"))
    assert sz["XN1"] == {"w": 3.0, "l": 0.13, "ng": 3}
    assert sz["XP1"] == {"w": 6.0, "l": 0.13, "ng": 6}
    assert sz["XR1"]["w"] == pytest.approx(0.5) and sz["XR1"]["l"] == pytest.approx(24.0)
    assert "XW1" not in sz
    assert draw.finger(sz, "XP1") == (1.0, 0.13, 6)


def test_read_sizes_garbled_fails():
    with pytest.raises(ValueError):
        draw.read_sizes(os.path.join(CASES, "layout_sizes_garbled.sp"))


def test_drop_dummies():
    with open(os.path.join(CASES, "layout_klvs_dummies.cir")) as f:
        text, n = klayout_lvs.drop_dummies(f.read())
    assert n == 2
    lines = text.splitlines()
    assert [ln.split()[0] for ln in lines if ln.startswith("M")] == ["M$2", "M$3"]
    assert sum(ln.startswith("+") for ln in lines) == 2     # their continuation lines went with them


def test_drop_dummies_short_line_fails():
    with open(os.path.join(CASES, "layout_klvs_short_line.cir")) as f:
        text = f.read()
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.drop_dummies(text)


def test_kit_netlist_resistor():
    with open(os.path.join(CASES, "layout_klvs_res.sp")) as f:
        text = f.read()
    net = klayout_lvs.kit_netlist(text).splitlines()
    assert net[1] == "RR1 A B VSS rhigh w=0.5e-6 l=24e-6"
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.kit_netlist(text.replace("A B VSS rhigh", "A B rhigh"))
