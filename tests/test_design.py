"""Design table tests

Tests of the design tables' measurement and sizing functions (design/measure.py, design/size.py), of the
reader of the built cells (design/built.py) and of the decks that design/sweep.py writes. Signals with known
answers; worst-picking in both orders; missing and garbled inputs must raise."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import built  # noqa: E402
import measure  # noqa: E402
import size  # noqa: E402
import sweep  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
UT = 0.025852  # kT/q at 300 K


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------------------------------------------------
# gm/ID, threshold, inversion limit
# ---------------------------------------------------------------------------------------------------------
def test_gmid_of_exponential_is_one_over_n_ut():
    n = 1.3
    vg = np.arange(0.0, 0.5, 0.005)
    i_d = 1e-12 * np.exp(vg / (n * UT))
    g = measure.gm_over_id(vg, i_d)
    assert np.allclose(g, 1 / (n * UT), rtol=1e-9)


def test_gmid_of_square_law_is_two_over_overdrive():
    vt = 0.35
    vg = np.arange(vt + 0.1, 1.2, 0.005)
    i_d = 2e-4 * (vg - vt) ** 2
    g = measure.gm_over_id(vg, i_d)
    assert np.allclose(g, 2 / (vg - vt), rtol=5e-3)


def test_gmid_sign_of_current_does_not_matter_but_a_sign_change_raises():
    vg = np.arange(0.0, 0.5, 0.01)
    i_d = -1e-12 * np.exp(vg / (1.2 * UT))
    assert np.allclose(measure.gm_over_id(vg, i_d), 1 / (1.2 * UT), rtol=1e-9)
    bad = i_d.copy()
    bad[3] = -bad[3]
    with pytest.raises(ValueError):
        measure.gm_over_id(vg, bad)
    zero = i_d.copy()
    zero[0] = 0.0
    with pytest.raises(ValueError):
        measure.gm_over_id(vg, zero)


def test_gmid_rejects_a_sweep_that_does_not_increase():
    with pytest.raises(ValueError):
        measure.gm_over_id(np.array([0.0, 0.2, 0.1, 0.3]), np.array([1e-9, 2e-9, 3e-9, 4e-9]))


def test_vth_constant_current_on_exponential():
    vg = np.arange(0.0, 1.0, 0.005)
    i_d = 1e-7 * np.exp((vg - 0.4123) / (1.25 * UT))
    assert measure.vth_constant_current(vg, i_d, 1e-7) == pytest.approx(0.4123, abs=1e-9)
    # a ten times larger criterion sits one decade, n UT ln 10 higher
    assert measure.vth_constant_current(vg, i_d, 1e-6) == pytest.approx(0.4123 + 1.25 * UT * math.log(10),
                                                                         abs=1e-9)


def test_vth_raises_when_the_criterion_is_not_crossed():
    vg = np.arange(0.0, 1.0, 0.01)
    i_d = 1e-9 * np.exp(vg / (1.25 * UT))
    with pytest.raises(ValueError):
        measure.vth_constant_current(vg, i_d, 1e9)
    with pytest.raises(ValueError):
        measure.vth_constant_current(vg, i_d, 1e-12)


def test_vg_at_gmid_finds_the_falling_crossing():
    vg = np.linspace(0.0, 1.0, 101)
    gmid = 25.0 * (1 - vg)
    assert measure.vg_at_gmid(vg, gmid, 12.0) == pytest.approx(0.52, abs=1e-9)
    # a curve rising to a peak first: the crossing on the falling side is the one wanted
    g2 = np.concatenate([np.linspace(5, 30, 30), np.linspace(30, 2, 71)])
    v2 = np.linspace(0.0, 1.0, 101)
    x = measure.vg_at_gmid(v2, g2, 12.0)
    assert x > v2[29] and np.interp(x, v2, g2) == pytest.approx(12.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.vg_at_gmid(vg, gmid, 30.0)       # never that high
    with pytest.raises(ValueError):
        measure.vg_at_gmid(vg, gmid + 20.0, 12.0)  # never falls that low


def test_gate_charge_of_constant_capacitance():
    vg = np.linspace(0.0, 1.2, 50)
    assert measure.gate_charge(vg, np.full(50, 2e-15)) == pytest.approx(2.4e-15, rel=1e-12)


# ---------------------------------------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------------------------------------
def ramps():
    t = np.linspace(0.0, 2e-9, 2001)
    vdd = 1.2
    vin = np.interp(t, [0, 1.0e-9, 1.1e-9, 2e-9], [0, 0, vdd, vdd])           # 50 % at 1.05 ns
    vout = np.interp(t, [0, 1.2e-9, 1.4e-9, 2e-9], [vdd, vdd, 0, 0])          # 50 % at 1.30 ns
    return t, vin, vout, vdd


def test_delay_of_delayed_ramp():
    t, vin, vout, vdd = ramps()
    assert measure.delay(t, vin, vout, vdd, "rise", "fall") == pytest.approx(0.25e-9, abs=1e-15)


def test_delay_with_swapped_edge_raises():
    t, vin, vout, vdd = ramps()
    with pytest.raises(ValueError):
        measure.delay(t, vin, vout, vdd, "rise", "rise")
    with pytest.raises(ValueError):
        measure.delay(t, vin, vout, vdd, "fall", "fall")


def test_delay_crossing_after_limit_raises():
    t, vin, vout, vdd = ramps()
    with pytest.raises(ValueError):
        measure.delay(t, vin, vout, vdd, "rise", "fall", before=1.2e-9)


def test_transition_of_ramp():
    t, vin, vout, vdd = ramps()
    assert measure.transition(t, vin, vdd, "rise") == pytest.approx(80e-12, abs=1e-15)
    assert measure.transition(t, vout, vdd, "fall") == pytest.approx(160e-12, abs=1e-15)
    with pytest.raises(ValueError):
        measure.transition(t, vin, vdd, "fall")


def test_crossings_direction():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 2)          # rises through 0 at 0, 2, 4; falls at 1, 3
    assert np.allclose(measure.crossings(t, v, 0.0, "fall"), [1.0, 3.0], atol=1e-9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "up")


# ---------------------------------------------------------------------------------------------------------
# worst over corners, spread
# ---------------------------------------------------------------------------------------------------------
def test_worst_in_both_orders():
    a = {"ss_hot": 3.0, "ff_cold": 1.0}
    b = {"ff_cold": 1.0, "ss_hot": 3.0}
    assert measure.worst(a, "max") == ("ss_hot", 3.0)
    assert measure.worst(b, "max") == ("ss_hot", 3.0)
    assert measure.worst(a, "min") == ("ff_cold", 1.0)
    assert measure.worst(b, "min") == ("ff_cold", 1.0)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst({}, "max")
    with pytest.raises(ValueError):
        measure.worst({"tt": float("nan"), "ss_hot": 1.0}, "max")
    with pytest.raises(ValueError):
        measure.worst({"tt": None}, "min")
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0}, "largest")


def test_relative_sigma():
    assert measure.relative_sigma([9.0, 10.0, 11.0]) == pytest.approx(0.1, rel=1e-12)
    assert measure.relative_sigma([-9.0, -10.0, -11.0]) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(ValueError):
        measure.relative_sigma([1.0, 2.0])
    with pytest.raises(ValueError):
        measure.relative_sigma([1.0, float("inf"), 2.0])


# ---------------------------------------------------------------------------------------------------------
# ngspice output reader
# ---------------------------------------------------------------------------------------------------------
def test_read_wrdata_known_file():
    d = measure.read_wrdata(case("design_wrdata_ok.txt"))
    assert list(d["v-sweep"]) == [0.0, 0.5, 1.0]
    assert d["i(vd)"][1] == -2e-6
    assert measure.column(d, "I(VD)")[2] == -1e-4          # names are case-insensitive
    assert d["@n.xm1.nsg13_lv_nmos[gm]"][2] == 3e-4
    with pytest.raises(ValueError):
        measure.column(d, "i(vx)")


@pytest.mark.parametrize("name", ["design_wrdata_garbled.txt", "design_wrdata_ragged.txt",
                                  "design_wrdata_noheader.txt", "design_wrdata_nan.txt",
                                  "design_wrdata_empty.txt", "design_wrdata_missing.txt"])
def test_read_wrdata_bad_files_raise(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(case(name))


# ---------------------------------------------------------------------------------------------------------
# sizing functions
# ---------------------------------------------------------------------------------------------------------
def test_pelgrom_sigma():
    assert size.pelgrom_sigma_rel(5.0, 1.0, 1.0, 0.004, 0.003) == pytest.approx(math.hypot(0.02, 0.003))
    assert size.pelgrom_sigma_rel(5.0, 2.0, 2.0, 0.004, 0.003) == pytest.approx(math.hypot(0.02, 0.003) / 2)
    with pytest.raises(ValueError):
        size.pelgrom_sigma_rel(5.0, 0.0, 1.0, 0.004, 0.003)


def test_upper_sigma():
    assert size.upper_sigma(0.02, 401) == pytest.approx(0.02 * (1 + 1.645 / math.sqrt(800)))
    with pytest.raises(ValueError):
        size.upper_sigma(0.02, 2)


def test_pair_area_for_sigma():
    assert size.pair_area_for_sigma(3e-3, 3.9e-3, 0.0, 0.08) == pytest.approx(2 * (3.9 / 3) ** 2)
    assert size.pair_area_for_sigma(10e-3, 3.9e-3, 0.005, 1 / 12) == pytest.approx(
        2 * (3.9e-3 ** 2 + (0.005 / 12) ** 2) / 1e-4)


def window_case():
    i_hi = {"a": 10e-6, "b": 20e-6}
    i_lo = {"a": 9e-6, "b": 18e-6}
    t_unit = {"a": 1e-9, "b": 0.6e-9}
    vdd = {"a": 1.0, "b": 1.2}
    return i_hi, i_lo, t_unit, vdd


def test_step_window_known_answer_and_order():
    i_hi, i_lo, t_unit, vdd = window_case()
    g_min, g_max = size.step_window(i_hi, i_lo, t_unit, vdd)
    # largest step: b, 20 uA x 0.6 ns = 12 fC per unit G; swing: a 0.45/(16 x 9.5 fC), b 0.54/(16 x 11.4 fC)
    assert g_max == pytest.approx(min(0.030 / 12e-15, 0.45 / (16 * 9.5e-15), 0.54 / (16 * 11.4e-15)))
    # smallest step: a, 9 uA x 1 ns = 9 fC
    assert g_min == pytest.approx(0.015 / 9e-15)
    rev = [{k: d[k] for k in reversed(list(d))} for d in (i_hi, i_lo, t_unit, vdd)]
    assert size.step_window(*rev) == pytest.approx((g_min, g_max))


def test_step_window_empty_when_spread_exceeds_two():
    g_min, g_max = size.step_window({"a": 10e-6, "b": 40e-6}, {"a": 10e-6, "b": 40e-6},
                                    {"a": 1e-9, "b": 1e-9}, {"a": 1.2, "b": 1.2})
    assert g_min > g_max
    with pytest.raises(ValueError):
        size.step_window({"a": 1e-6}, {"b": 1e-6}, {"a": 1e-9}, {"a": 1.0})


def test_plan_pulse_meets_floor_and_window():
    i_hi, i_lo, t_unit, vdd = window_case()
    p = size.plan_pulse(i_hi, i_lo, t_unit, vdd, c_bl_min=10e-15)
    assert p["feasible"]
    assert min(p["t_wl"].values()) == pytest.approx(0.2e-9)
    assert p["t_wl"]["a"] / p["t_wl"]["b"] == pytest.approx(1 / 0.6)
    assert p["c_bl"] == pytest.approx(p["k"] / p["g"])
    assert max(p["step_hi"].values()) <= 0.030 + 1e-12
    assert min(p["step_lo"].values()) >= 0.015 - 1e-12
    # a bitline that cannot be that small: C_BL held, pulse made longer, steps unchanged
    q = size.plan_pulse(i_hi, i_lo, t_unit, vdd, c_bl_min=10 * p["c_bl"])
    assert q["c_bl"] == pytest.approx(10 * p["c_bl"])
    assert min(q["t_wl"].values()) == pytest.approx(2e-9)
    assert q["step_hi"]["b"] == pytest.approx(p["step_hi"]["b"])


def test_fit_line_and_driver_scale():
    a, b = size.fit_line([1.0, 2.0, 4.0, 8.0], [15.0, 20.0, 30.0, 50.0])
    assert (a, b) == (pytest.approx(10.0), pytest.approx(5.0))
    assert size.driver_scale(10.0, 5.0, 4.0) == 1
    assert size.driver_scale(10.0, 5.0, 10.0) == 3          # 2.5 rounds up
    assert size.driver_scale(10.0, 5.0, 10.0, edge_max_ps=60.0) == 1
    assert size.driver_scale(30.0, 5.0, 1.0) is None
    with pytest.raises(ValueError):
        size.fit_line([1.0, 1.0], [2.0, 3.0])


def test_write_time():
    assert size.write_time(2.0, 0.5, 6.0, 2.0) == pytest.approx(2e-15 * 0.5 / 4e-6)
    assert size.write_time(2.0, 0.5, 2.0, 6.0) is None


def test_choose_pullup_maximin_in_both_orders():
    weak = {"write": {"tt": 0.40, "sf_cold": 0.35}, "hold": {"tt": 0.30, "sf_cold": 0.20}}
    strong = {"write": {"tt": 0.10, "sf_cold": 0.05}, "hold": {"tt": 0.60, "sf_cold": 0.50}}
    assert size.choose_pullup({"weak": weak, "strong": strong}) == ("weak", pytest.approx(0.20))
    assert size.choose_pullup({"strong": strong, "weak": weak}) == ("weak", pytest.approx(0.20))
    with pytest.raises(ValueError):
        size.choose_pullup({})


def test_load_table():
    rows = size.load_table(case("design_table_ok.csv"))
    assert rows[1]["corner"] == "sf_cold" and rows[1]["value"] == 2.5
    assert size.only(rows, corner="tt", w_um=0.3)["value"] == 1.5
    with pytest.raises(ValueError):
        size.only(rows, type="nmos")                       # two rows
    with pytest.raises(ValueError):
        size.select(rows, vds_v=1.2)                       # no such field
    for bad in ("design_table_unmarked.csv", "design_table_ragged.csv", "design_table_missing.csv"):
        with pytest.raises(ValueError):
            size.load_table(case(bad))


def test_read_kit_mismatch():
    k = size.read_kit_mismatch(case("design_kit_mismatch.lib"))
    assert k["sg13g2_lv_nmos_delvto_mm"] == 0.0039
    assert k["sg13g2_lv_pmos_factuo_mm"] == 0.0033
    for bad in ("design_kit_mismatch_missing.lib", "design_kit_mismatch_garbled.lib", "no_such.lib"):
        with pytest.raises(ValueError):
            size.read_kit_mismatch(case(bad))


# ---------------------------------------------------------------------------------------------------------
# the decks sweep.py writes (text only; nothing is simulated here)
# ---------------------------------------------------------------------------------------------------------
def mos_lines(text):
    return [ln for ln in text.splitlines() if " sg13_lv_nmos " in ln or " sg13_lv_pmos " in ln]


@pytest.mark.parametrize("writer", ["mos", "cell", "trip", "mc", "inv", "pulse"])
def test_decks_have_junction_areas_one_thread_and_no_m(writer):
    fn = {"mos": lambda: sweep.deck_mos("sf_cold"), "cell": lambda: sweep.deck_cell("sf_cold"),
          "trip": lambda: sweep.deck_trip("sf_cold"),
          "mc": lambda: sweep.deck_mc("sf_cold", sweep.PULLDOWN[0], 0), "inv": lambda: sweep.deck_inv("sf_cold"),
          "pulse": lambda: sweep.deck_pulse("sf_cold")}
    text, outs = fn[writer]()
    assert outs
    assert "set num_threads=1" in text
    assert "mos_sf" in text and ".temp -20" in text
    lines = mos_lines(text)
    assert lines
    for ln in lines:
        for key in (" as=", " ad=", " ps=", " pd="):
            assert key in ln, ln
        assert " m=" not in ln, ln


def test_mismatch_deck_uses_the_mismatch_library_and_a_fixed_seed():
    text, _ = sweep.deck_mc("tt", sweep.PULLDOWN[0], 0)
    assert "mos_tt_mismatch" in text
    assert f".option seed={sweep.MC_SEED['tt']}" in text
    for pd in sweep.PULLDOWN:
        chunks = sweep.mc_chunks("sf_cold", pd)
        assert [a for c in chunks for a in c] == sweep.access_for(pd)
        assert all(len(c) * sweep.mc_count("sf_cold") <= sweep.MC_STACKS_PER_DECK for c in chunks)


def test_junction_formula_matches_kit_one_finger():
    ln = sweep.mos_line("XM1", "d", "g", "s", "b", "nmos", 0.5, 0.13)
    assert "as=0.17p" in ln and "ps=1.68u" in ln


def test_built_sizes_join_the_sweep():
    assert sweep.B_ACCESS in sweep.ACCESS and sweep.B_PULLDOWN in sweep.PULLDOWN and sweep.B_PULLUP in sweep.PULLUP
    assert (sweep.B_ACCESS, sweep.B_PULLDOWN) in sweep.PAIRS
    for k in ("replica", "wl_inv_p", "wl_nand_n"):
        assert built.geom(sweep.BUILT[k]) in sweep.GEOMS


def test_bitline_and_pulse_decks_include_the_cells():
    text, outs = sweep.deck_bitline("ss_hot")
    for stem in ("bitcell", "precharge", "write_driver"):
        assert f"/cells/{stem}.sp" in text
    assert "cornerCAP.lib cap_wcs" in text and "set num_threads=1" in text
    assert text.count(" bitcell\n") == 32
    assert sorted(outs) == sorted(["c_blbc_hi.txt", "c_blbr_hi.txt", "c_blbc_lo.txt", "c_blbr_lo.txt", "c_mim.txt"])
    text, outs = sweep.deck_pulse("ff_cold")
    assert "/cells/timing.sp" in text and "/cells/wl_driver.sp" in text and "cornerCAP.lib cap_bcs" in text
    assert text.count(" wl_driver\n") == 32
    acc = sweep.BUILT["access"]
    loads = [ln for ln in text.splitlines() if ln.startswith("XLN") or ln.startswith("XLF")]
    assert len(loads) == 64
    # each load is the built access device: its model, W, L and junction areas as in the cell
    assert all(ln.split()[5:] == acc["devices"][0]["line"].split()[5:] for ln in loads)


# ---------------------------------------------------------------------------------------------------------
# pulses and charge
# ---------------------------------------------------------------------------------------------------------
def test_pulse_width_of_a_trapezoid():
    t = np.linspace(0.0, 3e-9, 3001)
    v = np.interp(t, [0, 1.0e-9, 1.1e-9, 1.4e-9, 1.6e-9, 3e-9], [0, 0, 1.2, 1.2, 0, 0])
    on, off = measure.pulse(t, v, 1.2)
    assert on == pytest.approx(1.05e-9, abs=1e-15) and off == pytest.approx(1.5e-9, abs=1e-15)
    with pytest.raises(ValueError):
        measure.pulse(t, v, 1.2, after=1.7e-9)          # no second pulse
    cut = t < 1.45e-9
    with pytest.raises(ValueError):
        measure.pulse(t[cut], v[cut], 1.2)              # the pulse does not end in the record


def test_integral_known_answers():
    t = np.linspace(0.0, 1.0, 11)
    assert measure.integral(t, 2.0 * t) == pytest.approx(1.0)
    assert measure.integral(t, 2.0 * t, 0.25, 0.75) == pytest.approx(0.75 ** 2 - 0.25 ** 2)
    assert measure.integral(t, -3.0 * np.ones_like(t), 0.5, 1.0) == pytest.approx(-1.5)
    for bad in ((0.5, 0.5), (0.7, 0.2), (-0.1, 0.5), (0.2, 1.2)):
        with pytest.raises(ValueError):
            measure.integral(t, t, *bad)


# ---------------------------------------------------------------------------------------------------------
# the built cells (design/built.py)
# ---------------------------------------------------------------------------------------------------------
def cells_from(tmp_path, name, stem="bitcell"):
    d = tmp_path / "cells"
    d.mkdir(exist_ok=True)
    shutil.copy(case(name), d / f"{stem}.sp")
    return str(d)


def test_spice_numbers():
    assert built.spice_number("0.15u") == pytest.approx(0.15e-6)
    assert built.spice_number("0.0435p") == pytest.approx(0.0435e-12)
    assert built.spice_number("2meg") == pytest.approx(2e6)
    assert built.spice_number("3e-6") == pytest.approx(3e-6)
    assert built.spice_number("5.6um") == pytest.approx(5.6e-6)
    for bad in ("u", "1.2.3u", "abc"):
        with pytest.raises(ValueError):
            built.spice_number(bad)


def test_read_leaf_from_a_known_cell(tmp_path):
    d = cells_from(tmp_path, "design_cell_ok.sp")
    acc = built.read_leaf("access", d)
    assert (acc["w_um"], acc["l_um"], acc["ng"]) == (pytest.approx(0.15), pytest.approx(3.0), 1)
    assert acc["instances"] == ["XA1", "XA2"] and acc["devices"][1]["params"]["pd"] == pytest.approx(0.88e-6)
    pdn = built.read_leaf("pulldown", d)             # two fingers: the tables key one finger
    assert built.geom(pdn) == (0.15, 0.13) and pdn["w_um"] == pytest.approx(0.3)
    assert built.geom(built.read_leaf("pullup", d)) == (0.15, 1.0)


@pytest.mark.parametrize("name", ["design_cell_unequal.sp", "design_cell_noarea.sp", "design_cell_mfactor.sp",
                                  "design_cell_noends.sp"])
def test_read_leaf_rejects_bad_cells(tmp_path, name):
    d = cells_from(tmp_path, name)
    with pytest.raises(ValueError):
        for key in ("access", "pulldown", "pullup"):
            built.read_leaf(key, d)


def test_read_leaf_names_a_missing_device(tmp_path):
    d = cells_from(tmp_path, "design_cell_ok.sp")
    p = os.path.join(d, "bitcell.sp")
    text = open(p).read().splitlines()
    open(p, "w").write("\n".join(ln for ln in text if not ln.startswith("XD2")) + "\n")
    with pytest.raises(ValueError, match="XD2"):
        built.read_leaf("pulldown", d)
    with pytest.raises(ValueError):
        built.read_leaf("access", str(tmp_path / "nowhere"))


def test_sense_amp_not_built_yet_but_never_guessed(tmp_path):
    d = tmp_path / "cells"
    shutil.copytree(os.path.join(ROOT, "cells"), d)
    os.remove(d / "sense_amp.sp")
    b = built.read_built(str(d))
    assert b["sa_pair"] is None and b["access"] is not None
    fp_without = built.cells_fingerprint(cells_dir=str(d))
    shutil.copy(os.path.join(ROOT, "cells", "sense_amp.sp"), d / "sense_amp.sp")
    assert built.cells_fingerprint(cells_dir=str(d)) != fp_without
    # a comment changes nothing, a size does
    p = d / "bitcell.sp"
    fp = built.cells_fingerprint(cells_dir=str(d))
    p.write_text("* a new comment line\n" + p.read_text())
    assert built.cells_fingerprint(cells_dir=str(d)) == fp
    p.write_text(p.read_text().replace("l=3u", "l=2.5u"))
    assert built.cells_fingerprint(cells_dir=str(d)) != fp


def test_size_stops_when_a_named_device_is_missing(tmp_path):
    d = tmp_path / "cells"
    shutil.copytree(os.path.join(ROOT, "cells"), d)
    p = d / "bitcell.sp"
    p.write_text("\n".join(ln for ln in p.read_text().splitlines() if not ln.startswith("XA2")) + "\n")
    with pytest.raises(SystemExit, match="XA2"):
        size.main(["--cells", str(d), "--out", str(tmp_path / "sizing.md")])
    assert not (tmp_path / "sizing.md").exists()


def test_tables_made_from_other_cells_are_refused():
    t = {"bitline": [{"cells_sha": "sabc"}], "pulse": [{"cells_sha": "sabc"}]}
    size.check_tables_follow_cells(t, "sabc")
    with pytest.raises(SystemExit):
        size.check_tables_follow_cells(t, "sdef")
    t["pulse"].append({"cells_sha": "sdef"})
    with pytest.raises(SystemExit):
        size.check_tables_follow_cells(t, "sabc")


def test_verdicts_both_ways():
    assert size.verdict_max(28.0, 30.0, "mV").startswith("met")
    assert "missed** by 2.0 mV" in size.verdict_max(32.0, 30.0, "mV")
    assert size.verdict_min(17.5, 15.0, "mV").startswith("met")
    assert "missed** by 0.007 ns" in size.verdict_min(0.193, 0.2, "ns", "{:.3f}")
    assert size.verdict_sigma(0.028, 0.029, 0.03).startswith("met (")
    assert size.verdict_sigma(0.029, 0.031, 0.03).startswith("met by the estimate")
    assert "missed** by 0.09 points" in size.verdict_sigma(0.0309, 0.0327, 0.03)
