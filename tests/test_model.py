"""Tests of the model bench (benches/model.py) and of the model itself (model/macsum_model.sv, in Icarus)."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- parsing

def test_parse_values_reads_meas_and_print_lines():
    lines = ["q0                  =  -2.54319e-15 from=  2.08909e-09 to=  3.38710e-09", "t_wl = 4.06274e-10",
             "other = 3"]
    assert model.parse_values(lines, ["q0", "t_wl"]) == {"q0": -2.54319e-15, "t_wl": 4.06274e-10}


@pytest.mark.parametrize("lines", [["t_wl = 1e-10"], ["q0 = 1", "q0 = 2", "t_wl = 1"],
                                   ["Error: no such vector q0", "q0 = 1", "t_wl = 1"],
                                   ["q0 = nan", "t_wl = 1"]])
def test_parse_values_refuses_missing_repeated_error_and_nan(lines):
    with pytest.raises(model.BenchError):
        model.parse_values(lines, ["q0", "t_wl"])


def test_step_count_values_maps_cycles_to_counts():
    values = {f"vc_n{2 * k + 1}": 1.2 - 0.02 * k for k in range(17)}
    values.update({f"vr_n{2 * k + 1}": 1.2 - 0.021 * k for k in range(17)})
    counts = model.step_count_values(values)
    assert counts[0] == (1.2, 1.2)
    assert counts[16] == pytest.approx((1.2 - 0.32, 1.2 - 0.336))


def test_step_count_values_reads_the_committed_step_log():
    text = (CASES / "model_step_ok.log").read_text().splitlines()
    counts = model.step_count_values(model.parse_values(text, model.step_names()))
    assert counts[0] == pytest.approx((1.190165, 1.206277))
    assert counts[16] == pytest.approx((0.8354255, 0.8355838))


def test_step_log_with_a_count_missing_fails():
    text = (CASES / "model_step_missing.log").read_text().splitlines()
    with pytest.raises(model.BenchError):
        model.parse_values(text, model.step_names())


# ---------------------------------------------------------------- worst error

def counts(vc, vr):
    return {k: (vc[k], vr[k]) for k in range(len(vc))}


def test_worst_error_picks_the_largest_magnitude_either_sign_either_order():
    trans = counts([1.0, 0.9, 0.8], [1.0, 0.9, 0.8])
    m1 = counts([1.001, 0.9, 0.795], [1.0, 0.902, 0.8])     # -5 mV at count 2 on vc
    m2 = counts([1.001, 0.9, 0.805], [1.0, 0.902, 0.8])     # +5 mV
    m3 = counts([1.0, 0.9, 0.8], [1.0, 0.894, 0.8])         # -6 mV at count 1 on vr
    assert model.worst_error(m1, trans) == (pytest.approx(5e-3), 2)
    assert model.worst_error(m2, trans) == (pytest.approx(5e-3), 2)
    assert model.worst_error(m3, trans) == (pytest.approx(6e-3), 1)
    assert model.worst_error(trans, m3) == (pytest.approx(6e-3), 1)


def test_worst_error_refuses_unequal_counts():
    with pytest.raises(model.BenchError):
        model.worst_error(counts([1.0, 0.9], [1.0, 0.9]), counts([1.0], [1.0]))


# ---------------------------------------------------------------- capacitance

def test_capacitance_matrix_recovers_a_known_matrix():
    c = np.array([[120, -6, -6.5, 0], [-6, 78, -2, 0], [-6.5, -2, 122, -5.8], [0, 0, -5.8, 70]]) * 1e-15
    q = 2e-15
    moves = [list(-np.linalg.inv(c)[:, j] * q) for j in range(4)]
    got = model.capacitance_matrix(moves, q)
    assert np.allclose(got, c, rtol=1e-9)
    # charge off by a factor of 2 gives twice the capacitance: the test would see it
    assert np.allclose(model.capacitance_matrix(moves, 2 * q), 2 * c, rtol=1e-9)


def test_capacitance_matrix_from_patterns_recovers_a_known_matrix():
    c = np.array([[120, -6, -6.5, 0], [-6, 78, -2, 0], [-6.5, -2, 122, -5.8], [0, 0, -5.8, 70]]) * 1e-15
    q = 2e-15
    k = np.linalg.inv(c)
    moves = [list(-k @ (q * np.array(p, dtype=float))) for p in model.PATTERNS]
    assert np.allclose(model.capacitance_matrix(moves, q, model.PATTERNS), c, rtol=1e-9)
    # the same moves read as single-bitline injections give another matrix: the patterns are used
    assert not np.allclose(model.capacitance_matrix(moves, q) * 1e15, c * 1e15, rtol=1e-3)
    # the common-mode and differential copies swapped: BLB_R would rise with charge drawn out of it
    swapped = [moves[1], moves[0], moves[2], moves[3]]
    with pytest.raises(model.BenchError):
        model.capacitance_matrix(swapped, q, model.PATTERNS)


def test_capacitance_matrix_refuses_dependent_patterns():
    moves = [[-0.01 if i == j else 0.0 for i in range(4)] for j in range(4)]
    with pytest.raises(model.BenchError):
        model.capacitance_matrix(moves, 1e-15, [(1, 0, 1, 0), (2, 0, 2, 0), (0, 1, 0, 0), (0, 0, 0, 1)])


def test_cap_deck_injects_the_patterns():
    args = ("h.spice", "c.spice", (ROOT / "column" / "column.sp").read_text(), 1.2, 11e-9, 11.4e-9, 8e-6)
    inj = [l.split() for l in model.cap_deck(*args).splitlines() if l.startswith("IINJ")]
    got = {(w[1], float(w[4])) for w in inj}
    assert got == {("blbc1", 8e-6), ("blbr1", 8e-6), ("blbc2", 9e-6), ("blbr2", 7e-6), ("blc3", 8e-6),
                   ("blr4", 8e-6)}


def test_capacitance_matrix_refuses_a_rising_bitline():
    moves = [[-0.01 if i == j else 0.0 for i in range(4)] for j in range(4)]
    moves[2][2] = 0.01
    with pytest.raises(model.BenchError):
        model.capacitance_matrix(moves, 1e-15)


def test_cell_params_signs_and_scale():
    values = {"t_wl": 0.4e-9}
    for k in range(model.N_V):
        values[f"q{k}"] = -2.4e-15           # a one cell draws charge out of the held source
        values[f"q{model.N_V + k}"] = 0.04e-15 * k
    t_wl, tables = model.cell_params(values, 1.2)
    assert t_wl == 0.4e-9
    assert tables["i_one_0"] == pytest.approx(6.0)
    assert tables["i_zero_2"] == pytest.approx(0.2)


def test_cell_params_refuses_a_cell_that_charges_its_bitline():
    values = {"t_wl": 0.4e-9}
    for k in range(2 * model.N_V):
        values[f"q{k}"] = 2.4e-15
    with pytest.raises(model.BenchError):
        model.cell_params(values, 1.2)


def test_sa_figures():
    f = model.sa_figures(1e-3, -30e-3, 33e-3, -0.5e-3)
    assert f["lsb"] == pytest.approx(1e-3)
    assert f["shift"] == pytest.approx(-1.5e-3)
    with pytest.raises(model.BenchError):
        model.sa_figures(0, 1e-3, 1e-3, 0)


# ---------------------------------------------------------------- netlist reading

def test_column_wire_loads_from_the_column_netlist():
    loads = model.column_wire_loads((ROOT / "column" / "column.sp").read_text())
    assert set(loads) == {"wlen", "sae", "pre_b", "wl"}
    assert all(v > 0 for v in loads.values())


def test_column_wire_loads_refuses_a_netlist_without_them():
    with pytest.raises(model.BenchError):
        model.column_wire_loads(".subckt column A B\n.ends column\n")


def test_probe_column_adds_the_bitline_ports():
    text = model.probe_column((ROOT / "column" / "column.sp").read_text())
    first = text.splitlines()[0]
    assert first.startswith(".subckt column_probe ") and first.endswith(" BLC BLBC BLR BLBR")
    assert text.rstrip().endswith(".ends column_probe")


# ---------------------------------------------------------------- the model in Icarus

def params_text(**changes):
    p = {"vdd": 1.2, "t_wl_ns": 0.4, "n_v": 2, "v_step": 0.6, "i_one_0": 6.0, "i_one_1": 6.0,
         "i_zero_0": 0.0, "i_zero_1": 0.0, "sa_offset_mv": 0.0, "sa_lsb_mv": 1.0, "sa_shift_mv": 0.0,
         "sa_drop15_v": 0.45}
    for tag in ("", "w1_", "w2_", "w3_"):
        for a in range(4):
            p[f"dv0_{tag}{a}_mv"] = 0.0
            for b in range(4):
                p[f"c_{tag}{a}{b}"] = 120.0 if a == b else 0.0
    p.update(changes)
    return "".join(f"{k} = {v}\n" for k, v in p.items() if v is not None)


def run_counts(tmp_path, text, extra=()):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    path = tmp_path / "p.txt"
    path.write_text(text)
    vvp = tmp_path / "t.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model.MODEL_SRC), str(model.MODEL_TB)], check=True)
    return subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", *extra], capture_output=True, text=True)


def test_model_step_is_current_times_width_over_capacitance(tmp_path):
    # 6 uA for 0.4 ns on 120 fF: 20 mV a count, no coupling, no zero-cell load
    out = run_counts(tmp_path, params_text())
    got = model.read_model_counts(out.stdout.splitlines())
    for k in range(17):
        assert got[k][1] == pytest.approx(1.2 - 0.020 * k, abs=1e-6)   # reference, P = S
        assert got[k][0] == pytest.approx(1.2 - 0.020 * k, abs=1e-6)   # compute, zero cells feed nothing


def test_model_zero_cells_feed_the_compute_bitline(tmp_path):
    # fired zero cells feed 0.6 uA each: at count 0, 16 of them lift BLB_C by 16 x 2 mV; the reference has none
    out = run_counts(tmp_path, params_text(i_zero_0=0.6, i_zero_1=0.6))
    got = model.read_model_counts(out.stdout.splitlines())
    assert got[0][0] == pytest.approx(1.2 + 0.032, abs=1e-6)
    assert got[0][1] == pytest.approx(1.2, abs=1e-6)


def test_model_coupling_moves_the_neighbour(tmp_path):
    # BL_C falls by the 16 zero cells' current at count 0; BLB_C, coupled to it, falls too; BLB_R stays
    out = run_counts(tmp_path, params_text(c_01=-6.0, c_10=-6.0, c_00=126.0, c_11=126.0))
    got = model.read_model_counts(out.stdout.splitlines())
    assert got[0][0] < 1.2 - 0.005
    assert got[0][1] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("text", [params_text(t_wl_ns=None), params_text() + "c_00 = 1.0.0\n",
                                  params_text() + "vdd = 1.2\n", params_text() + "garbage line\n",
                                  params_text(c_22=None)])
def test_model_stops_on_a_missing_repeated_or_garbled_parameter(tmp_path, text):
    out = run_counts(tmp_path, text)
    assert "FATAL" in out.stdout + out.stderr
    with pytest.raises(model.BenchError):
        model.read_model_counts(out.stdout.splitlines())


def test_model_stops_without_its_file(tmp_path):
    out = run_counts(tmp_path, params_text())
    vvp = tmp_path / "t.vvp"
    out = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={tmp_path / 'none.txt'}"], capture_output=True,
                         text=True)
    assert "FATAL" in out.stdout + out.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert "FATAL" in out.stdout + out.stderr


def test_read_model_counts_refuses_a_missing_count():
    lines = [f"count {k} vc 1.0 vr 1.0" for k in range(16)]
    with pytest.raises(model.BenchError):
        model.read_model_counts(lines)


def test_write_params_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    model.write_params(path, {"a": 1.5, "b_2": -3e-6}, ["head"])
    assert path.read_text() == "# head\na = 1.5\nb_2 = -3e-06\n"
    with pytest.raises(model.BenchError):
        model.write_params(path, {"a": float("nan")}, [])


def test_model_reads_and_decides_through_its_ports(tmp_path):
    # a stored 1 read gives DEC = 1, a stored 0 DEC = 0; S = 2 is above T = 1 and below T = 3
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    path = tmp_path / "p.txt"
    path.write_text(params_text(i_zero_0=0.1, i_zero_1=0.1))
    vvp = tmp_path / "r.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model.MODEL_SRC), str(CASES / "model_tb_read.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}"], capture_output=True, text=True).stdout
    assert "read 3 dec 1" in out and "read 4 dec 0" in out
    assert "S 2 T 1 dec 1" in out and "S 2 T 3 dec 0" in out


def test_model_fixed_offset_moves_the_decision(tmp_path):
    # a fixed offset of +25 mV (above one 20 mV step) at mid code turns S = 2 against T = 3 to DEC = 1
    path = tmp_path / "p.txt"
    path.write_text(params_text())
    vvp = tmp_path / "r.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model.MODEL_SRC), str(CASES / "model_tb_read.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", "+model_sa_offset_mv=25"],
                         capture_output=True, text=True).stdout
    assert "S 2 T 3 dec 1" in out
    out = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", "+model_sa_offset_mv=-25"],
                         capture_output=True, text=True).stdout
    assert "S 2 T 1 dec 0" in out


# ---------------------------------------------------------------- history after a write

def run_history(tmp_path, text):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    path = tmp_path / "p.txt"
    path.write_text(text)
    vvp = tmp_path / "h.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model.MODEL_SRC), str(CASES / "model_tb_history.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}"], capture_output=True, text=True)
    lines = {}
    for line in out.stdout.splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[1] == "blbc":
            lines[parts[0]] = (float(parts[2]), float(parts[4]))
        elif parts and parts[0] == "offset":
            lines.setdefault("offset", []).append((float(parts[1]), int(parts[3])))
    return out, lines


def test_model_uses_the_set_of_the_last_write(tmp_path):
    # dv0 of BLB_C -1, -2, -3 mV and of BLB_R -4, -5, -6 mV after writes pulling BLB_C, BLB_R, both low
    changes = {"dv0_w1_0_mv": -1.0, "dv0_w2_0_mv": -2.0, "dv0_w3_0_mv": -3.0,
               "dv0_w1_2_mv": -4.0, "dv0_w2_2_mv": -5.0, "dv0_w3_2_mv": -6.0}
    out, got = run_history(tmp_path, params_text(**changes))
    assert "FATAL" not in out.stdout + out.stderr
    assert got["start"] == pytest.approx((1.2, 1.2), abs=1e-9)
    assert got["w00"] == pytest.approx((1.2, 1.2), abs=1e-9)
    assert got["w10"] == pytest.approx((1.199, 1.196), abs=1e-9)
    assert got["w01"] == pytest.approx((1.198, 1.195), abs=1e-9)
    assert got["w11"] == pytest.approx((1.197, 1.194), abs=1e-9)
    assert got["again"] == pytest.approx((1.2, 1.2), abs=1e-9)       # a compute clears the history
    assert got["w11_w00"] == pytest.approx((1.2, 1.2), abs=1e-9)     # the last write counts


def test_model_capacitance_after_a_write_sets_the_step(tmp_path):
    # after a write of DC = 1 the bitlines see 60 fF instead of 120: the step doubles from count 1 on
    changes = {f"c_w1_{a}{a}": 60.0 for a in range(4)}
    out = run_counts(tmp_path, params_text(**changes))
    got = model.read_model_counts(out.stdout.splitlines())
    assert got[0][1] == pytest.approx(1.2, abs=1e-9)
    assert got[1][1] == pytest.approx(1.2 - 0.040, abs=1e-6)
    assert got[16][1] == pytest.approx(1.2 - 0.640, abs=1e-6)


@pytest.mark.parametrize("name", ["c_w2_13", "dv0_w3_1_mv"])
def test_model_stops_without_a_history_set(tmp_path, name):
    out = run_counts(tmp_path, params_text(**{name: None}))
    assert "FATAL" in out.stdout + out.stderr


def test_set_offset_mv_moves_the_decision_both_ways(tmp_path):
    out, got = run_history(tmp_path, params_text())
    assert got["offset"] == [(pytest.approx(1.5), 1), (pytest.approx(-1.5), 0)]


def test_cap_deck_first_cycle_is_the_history():
    args = ("h.spice", "c.spice", (ROOT / "column" / "column.sp").read_text(), 1.2, 11e-9, 11.4e-9, 50e-6)
    plain = model.cap_deck(*args)
    assert "VS_wr" not in plain and plain.count(" clk lo lo lo lo hi lo lo lo lo lo dec") == 5
    deck = model.cap_deck(*args, write=(1, 0))
    assert deck.count(" clk wr hi lo lo hi lo lo lo lo lo dec") == 5
    assert "VS_wr s_wr 0 PWL(0 0 6.53e-09 0 6.63e-09 {vdd})" in deck    # WR falls 0.53 ns after CLK fall
    assert model.cap_deck(*args, write=(0, 1)).count(" clk wr lo hi lo hi") == 5
    # SAE rises in both cycles of the plain deck, in the second only after a write
    assert plain.count("sae)=vh rise=2") == 5 and deck.count("sae)=vh rise=1") == 5


def test_cap_params_names_by_history():
    c = np.array([[120, -6, -6.5, 0], [-6, 78, -2, 0], [-6.5, -2, 122, -5.8], [0, 0, -5.8, 70]]) * 1e-15
    q = 2e-15
    k = np.linalg.inv(c)
    values = {f"v_{n}0": 1.2 - 0.001 * (a + 1) for a, n in enumerate(model.NODES)}
    for j, pattern in enumerate(model.PATTERNS, start=1):
        move = -k @ (q * np.array(pattern, dtype=float))
        for i, n in enumerate(model.NODES):
            values[f"v_{n}{j}"] = values[f"v_{n}0"] + move[i]
    plain = model.cap_params(values, q, 1.2)
    after = model.cap_params(values, q, 1.2, w=2)
    assert plain["c_00"] == pytest.approx(120.0) and plain["c_13"] == pytest.approx(0.0, abs=1e-9)
    assert after["c_w2_22"] == pytest.approx(122.0) and after["c_w2_01"] == pytest.approx(-6.0)
    assert after["dv0_w2_1_mv"] == pytest.approx(-2.0)
    assert "c_00" not in after and "dv0_0_mv" not in after
