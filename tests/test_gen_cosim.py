"""Whole-column deck tests

Tests of benches/gen_cosim.py: case lists, expected results, the schedule of the decisions and searches
(known answers worked out by hand, and the model against the logic itself in Icarus), the margin, schedule
and search lines of the decks (run in ngspice on made-up waveforms), and that the committed decks and
programs are what the generator writes."""

import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import gen_cosim as g  # noqa: E402
import program  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ---- case lists and expected results

def test_build_known_answers():
    w = g.rows(1, 4, 6)                                  # 0x0052
    cmds, w_end = g.build([("compute", g.rows(1, 4, 9), 1, 2, "S = 2 > 1"),
                           ("compute", g.rows(1, 9), 3, 1, "S = 1 < 3"),
                           ("write", 9, 1, "w9 = 1"),
                           ("compute", g.rows(1, 9), 1, 2, "S = 2 > 1 now"),
                           ("read", 9, "reads 1"), ("read", 8, "reads 0"),
                           ("write", 1, 0, "w1 = 0"), ("reset", "r")], w)
    assert [(c.op, c.expected, c.check) for c in cmds] == [
        (3, 1, 1), (3, 0, 1), (1, 0, 0), (3, 1, 1), (2, 1, 1), (2, 0, 1), (1, 0, 0), (4, 0, 0)]
    assert w_end == g.rows(4, 6, 9)
    assert cmds[2] == program.write_op(9, 1)


@pytest.mark.parametrize("case", [
    ("compute", g.rows(1, 4), 2, 2, "S = T"),            # undefined: never checked, so refused
    ("compute", g.rows(1, 4), 1, 1, "claimed S = 1, really 2"),
    ("compute", 0x10000, 1, 0, "x out of range"),
    ("compute", g.rows(1), 16, 1, "thr out of range"),
    ("write", 16, 1, "row out of range"),
    ("write", 3, 2, "data out of range"),
    ("write", 3, True, "data not an integer"),
    ("read", 3),                                          # no note
    ("read", 3, 4, "extra field"),
    ("nop", "unknown kind"),
    ["read", 3, "a list, not a tuple"],
])
def test_build_refuses(case):
    with pytest.raises(g.CaseError):
        g.build([case], g.rows(1, 4, 6))


def test_rows_refuses_a_bad_row():
    with pytest.raises(g.CaseError):
        g.rows(3, 16)


def test_decide_cases_cover_every_threshold():
    cmds, w_end = g.build(g.DECIDE_CASES, g.W_DECIDE)
    assert w_end == g.ALL
    decisions = [c for c in cmds if c.op == program.COMPUTE]
    assert all(c.check for c in decisions) and len(decisions) == 30
    w = g.W_DECIDE
    seen = set()
    for c in cmds:
        if c.op == program.WRITE:
            w = (w & ~(1 << c.wrow)) | (c.wdata << c.wrow)
        elif c.op == program.COMPUTE:
            s = g.popcount(c.x & w)
            assert c.expected == int(s > c.thr)
            seen.add((c.thr, s - c.thr))
            if c.x == g.ALL and 7 <= c.thr <= 9:
                assert 7 <= 16 - g.popcount(w) <= 9          # finding 5: 7 to 9 zero weights fired
    assert seen == {(t, d) for t in range(1, 16) for d in (-1, 1)}
    # back to back 0x00FF then 0xFF00 at one threshold
    xs = [(c.x, c.thr) for c in decisions]
    i = xs.index((0x00FF, 4))
    assert xs[i + 1] == (0xFF00, 4)
    # finding 5 at both decisions: x = all ones with S = T + 1 and S = T - 1 in T = 7..9
    assert {(c.thr, c.expected) for c in decisions if c.x == g.ALL and 7 <= c.thr <= 9} >= {(7, 1), (9, 0)}
    # the expected bit alternates, so a DEC that stopped changing fails
    assert all(a.expected != b.expected for a, b in zip(decisions, decisions[1:]))
    # one reference write per change of threshold: 15 thresholds, 14 changes
    thrs = [c.thr for c in decisions]
    assert sum(a != b for a, b in zip(thrs, thrs[1:])) == 14


def test_column_cases_cover_the_brief():
    cmds, w_end = g.build(g.COLUMN_CASES, g.W_COLUMN)
    ops = [c.op for c in cmds]
    reset = ops.index(program.RESET)
    assert cmds[reset - 1].op == program.WRITE                     # last write before the reset
    assert cmds[reset + 1] == program.read_op(cmds[reset - 1].wrow, w_end)
    assert [c.wrow for c in cmds[:16]] == list(range(16)) and all(c.op == program.WRITE for c in cmds[:16])
    reads = [c for c in cmds if c.op == program.READ]
    assert {c.expected for c in reads} == {0, 1} and all(c.check for c in reads)
    thrs = {c.thr for c in cmds if c.op == program.COMPUTE}
    assert {1, 15} <= thrs
    # write then read of the opposite value, both ways
    pairs = [(a.wrow, a.wdata) for a, b in zip(cmds, cmds[1:])
             if a.op == program.WRITE and b.op == program.READ and b.wrow == a.wrow and b.expected == a.wdata]
    assert {d for _, d in pairs} == {0, 1} and len({r for r, _ in pairs}) >= 2
    assert all(c.check for c in cmds if c.op == program.COMPUTE)
    # a search on a request and one periodic search, each between checked computes
    ops, _ = g.schedule(cmds, g.COLUMN_CAL_EVERY)
    found = g.searches(cmds, g.COLUMN_CAL_EVERY)
    assert [k for _, _, k in found] == ["reset", "cal", "periodic", "reset"]
    computes = [op for op in ops if op.cmd.op == program.COMPUTE]
    for first, last, kind in found[1:3]:
        before = [op for op in computes if op.perform <= first]
        after = [op for op in computes if op.perform > last]
        assert before and after and after[0].cmd.check
        assert all(not (first < op.perform <= last + 1) for op in ops if op.cmd.op != program.CAL)
    # the request comes while ctrl writes the reference for the first COMPUTE after reset
    cal = next(op for op in ops if op.cmd.op == program.CAL)
    first_compute = computes[0]
    assert first_compute.taken <= cal.taken < first_compute.perform and found[1][0] == first_compute.perform


def test_short_cases_have_the_most_zero_cells_fired():
    cmds, w_end = g.build(g.DECIDE_SHORT_CASES, g.W_SHORT)
    assert w_end == g.ALL
    w = g.W_SHORT
    seen = []
    for c in cmds:
        if c.op == program.WRITE:
            w = (w & ~(1 << c.wrow)) | (c.wdata << c.wrow)
        elif c.op == program.COMPUTE:
            s = g.popcount(c.x & w)
            assert c.x == g.ALL and g.popcount(w) == s and c.check and c.expected == int(s > c.thr)
            seen.append((c.thr, s))
    assert seen == [(1, 0), (1, 2), (8, 7), (8, 9), (15, 14), (15, 16)]
    assert sum(c.op == program.WRITE for c in cmds) == 16      # each write adds a one


# ---- the schedule

def test_schedule_known_program():
    cmds = program.read(os.path.join(CASES, "cosim_known.prog"))
    ops, end = g.schedule(cmds)
    assert [(op.taken, op.perform) for op in ops] == [
        (17, 18), (18, 19), (19, 22), (22, 23), (23, 25), (25, 26), (27, 28), (44, 45)]
    assert end == 46
    assert (ops[2].x, ops[2].r, ops[2].rd) == (0x00FF, 0x00FF, 0)      # rows [0, max(P, T)) = [0, 8)
    assert (ops[1].x, ops[1].r, ops[1].rd) == (1 << 2, 0, 1)
    assert g.t_stop(end) == pytest.approx(46.5 * 8e-9 + g.T_BRIDGE + g.T_TAIL)


def test_schedule_reset_waits_for_the_last_decision():
    # a COMPUTE (with a reference write) right before the RESET: rst_n falls the edge after its result
    cmds = [program.compute_op(0x0003, 1, 0x0003), program.compute_op(0x0003, 2, 0x0003), program.reset_op(),
            program.nop_op()]
    ops, end = g.schedule(cmds)
    assert [(op.taken, op.perform) for op in ops] == [(17, 20), (20, 22), (24, 25), (41, 42)]
    assert end == 42


def test_schedule_of_a_search_request_and_a_periodic_search():
    cmds = program.read(os.path.join(CASES, "cosim_cal_known.prog"))
    ops, end = g.schedule(cmds, 4)
    taken = [(op.taken, op.perform) for op in ops]
    assert taken[:3] == [(17, 20), (17, 18), (34, 35)]
    assert taken[3:17] == [(a, a + 1) for a in range(35, 49)] and taken[17:] == [(62, 63), (63, 64)]
    assert end == 65
    assert g.searches(cmds, 4) == [(1, 15, "reset"), (20, 32, "cal"), (49, 61, "periodic")]
    # at ctrl's default no periodic search comes: the NOPs run on and the READ is taken at 50
    ops, end = g.schedule(cmds)
    assert (ops[-1].taken, end) == (50, 52)
    assert [k for _, _, k in g.searches(cmds)] == ["reset", "cal"]


def test_schedule_refuses_what_it_does_not_model():
    with pytest.raises(program.ProgramError):
        g.schedule([program.cal_op(), program.reset_op(at=6)])
    for bad in (3, 31, 5.0, True):
        with pytest.raises(program.ProgramError):
            g.schedule([program.nop_op()], bad)


def test_schedule_refuses_garbled_input():
    with pytest.raises(program.ProgramError):
        g.schedule([program.read_op(1), ("3", 0)])
    with pytest.raises(program.ProgramError):
        g.schedule(program.read(os.path.join(CASES, "cosim_garbled.prog")))
    with pytest.raises(OSError):
        program.read(os.path.join(CASES, "cosim_no_such.prog"))


def test_cycle_budgets():
    for name, most in (("column", 122), ("decide", 75), ("decide_short", 46)):
        _, _, ops, end = g.BENCHES[name]()
        assert g.t_stop(end) / g.TCLK < most


# ---- the deck's measurement lines, run in ngspice on made-up waveforms

def _run_margin_deck(tmp_path, specs):
    """specs: (expected, op kind, V(INN) - V(INP) in mV, whether the column inputs match) per decision,
    performed after edges 1, 2, ... of an 8 ns clock. Returns the printed figures."""
    tclk = g.TCLK
    ops, pwl = [], {"sae": [], "blbc": [], "blbr": [], "blc": []}
    x_nets = {i: [] for i in range(16)}
    r_nets = {i: [] for i in range(16)}
    rd_pts = []
    for k, (expected, kind, diff_mv, match) in enumerate(specs):
        n = k + 1
        if kind == "read":
            cmd = program.Command(program.READ, wrow=3, expected=expected, check=1)
            op = g.Op(k, cmd, n - 1, n, x=1 << 3, rd=1)
            inn = "blc"
        else:
            cmd = program.Command(program.COMPUTE, x=0x0005, thr=1, expected=expected, check=1)
            op = g.Op(k, cmd, n - 1, n, x=0x0005, r=g.therm(2))
            inn = "blbr"
        ops.append(op)
        t0, t1 = n * tclk, (n + 0.5) * tclk
        pwl["sae"] += [(t0 + 2e-9, 0), (t0 + 2.1e-9, 1.2), (t1, 1.2), (t1 + 0.1e-9, 0)]
        vp = 1.0
        vn = vp + diff_mv / 1000
        for node, v in (("blbc", vp), (inn, vn), ("blbr" if inn == "blc" else "blc", 1.2)):
            pwl[node] += [(t0 + 1e-9, 1.2), (t0 + 1.5e-9, v), (t1, v), (t1 + 0.5e-9, 1.2)]
        xword = op.x if match else op.x ^ 0x0100
        for nets, word in ((x_nets, xword), (r_nets, op.r)):
            for i in range(16):
                v = 1.2 if (word >> i) & 1 else 0
                nets[i] += [(t0 - 3e-9, 0), (t0 - 2.9e-9, v), (t1 + 0.5e-9, v), (t1 + 0.6e-9, 0)]
        rd_pts += [(t0 - 3e-9, 0), (t0 - 2.9e-9, 1.2 * op.rd), (t1 + 0.5e-9, 1.2 * op.rd), (t1 + 0.6e-9, 0)]

    lines = ["* margin lines of gen_cosim on made-up waveforms", ".subckt fake vdd"]
    for node in ("sae", "blbc", "blbr", "blc"):
        pts = pwl[node] or [(1e-9, 1.2)]
        start = 0 if node == "sae" else 1.2
        lines.append(f"V{node} {node} 0 PWL(0 {start} " + " ".join(f"{t:.4e} {v}" for t, v in pts) + ")")
    lines += [".ends fake", "XCOL vdd fake", "VDD vdd 0 1.2"]
    for i in range(16):
        lines.append(f"VX{i} x{i} 0 PWL(0 0 " + " ".join(f"{t:.4e} {v}" for t, v in x_nets[i]) + ")")
        lines.append(f"VR{i} r{i} 0 PWL(0 0 " + " ".join(f"{t:.4e} {v}" for t, v in r_nets[i]) + ")")
    lines += ["VWR wr 0 0", "VRD rd 0 PWL(0 0 " + " ".join(f"{t:.4e} {v}" for t, v in rd_pts) + ")"]
    lines += [".control", f"tran 20p {(len(specs) + 2) * tclk:.4e}", "let vh = v(vdd)[0] / 2",
              g.word_let("xw", "x"), g.word_let("rw", "r"), "let cw = (v(wr) gt vh) + 2*(v(rd) gt vh)"]
    lines += g.decision_lines(ops, t15=False)
    lines += ["print min_margin_mv", "print schedule_misses", ".endc", ".end"]
    deck = tmp_path / "margin.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("min_margin_mv", "schedule_misses"):
            figures[parts[0].strip()] = float(parts[1])
    assert set(figures) == {"min_margin_mv", "schedule_misses"}, run.stdout
    return figures


@pytest.mark.parametrize("order", [0, 1])
def test_margin_picks_the_smallest_in_both_orders(tmp_path, order):
    # expected 1 with INN 20 mV above INP (+20), expected 0 with INN 7 mV below INP (+7)
    specs = [(1, "compute", 20.0, True), (0, "compute", -7.0, True)]
    figures = _run_margin_deck(tmp_path, specs if order == 0 else specs[::-1])
    assert figures["min_margin_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["schedule_misses"] == 0


def test_margin_sign_and_read_input(tmp_path):
    # a read expected 1 whose BL_C is below BLB_C points the wrong way: negative margin
    figures = _run_margin_deck(tmp_path, [(1, "read", -12.0, True), (0, "compute", -30.0, True)])
    assert figures["min_margin_mv"] == pytest.approx(-12.0, abs=0.05)


def test_schedule_miss_is_counted(tmp_path):
    figures = _run_margin_deck(tmp_path, [(1, "compute", 20.0, False), (0, "read", -15.0, True)])
    assert figures["schedule_misses"] == 1
    assert figures["min_margin_mv"] == pytest.approx(15.0, abs=0.05)


# ---- the committed outputs are the generator's

@pytest.mark.parametrize("name", ["column", "decide", "decide_short"])
def test_committed_files_are_current(name):
    lines, cmds, _, _ = g.BENCHES[name]()
    with open(os.path.join(BENCHES, f"{name}.sp")) as f:
        assert f.read() == "\n".join(lines) + "\n"
    assert program.read(os.path.join(BENCHES, "programs", f"{name}.prog")) == cmds


def test_column_logic_build_matches_the_makefile():
    text = open(os.path.join(HERE, "..", "mk", "rtl.mk")).read()
    assert re.search(r"^COLUMN_CAL_EVERY := (\d+)$", text, re.M).group(1) == str(g.COLUMN_CAL_EVERY)
    lines, _, _, _ = g.BENCHES["column"]()
    assert any(f"build/rtl/macsum_cosim_cal{g.COLUMN_CAL_EVERY}.vvp" in line for line in lines)
    for name in ("decide", "decide_short"):
        lines, _, _, _ = g.BENCHES[name]()
        assert any("build/rtl/macsum_cosim.vvp" in line for line in lines)


# ---- the model against the logic: Icarus runs the harness and ctrl around rtl/tests/tb_macsum.sv's
# behavioural column and prints when each operation and search happens

def _icarus_trace(tmp_path, prog, cal_every):
    root = os.path.join(HERE, "..")
    vvp = tmp_path / f"tb{cal_every}.vvp"
    sources = [os.path.join(root, f) for f in ("rtl/ctrl.sv", "rtl/calib.sv", "benches/harness/macsum_harness.sv",
                                               "benches/harness/macsum_cosim.sv", "rtl/tests/tb_macsum.sv")]
    subprocess.run([shutil.which("iverilog") or "iverilog", "-g2012", f"-Ptb_macsum.CAL_EVERY={cal_every}",
                    "-s", "tb_macsum", "-o", str(vvp)] + sources, check=True, capture_output=True, text=True)
    run = subprocess.run([shutil.which("vvp") or "vvp", "-n", str(vvp), f"+prog={prog}", "+trace",
                          "+expect_errors=-1"], capture_output=True, text=True, timeout=120)
    ops, found = [], []
    for m in re.finditer(r"performed after edge (\d+): x (\w+) r (\w+) wr (\d) rd (\d)", run.stdout):
        n, x, r, wr, rd = int(m[1]), int(m[2], 16), int(m[3], 16), int(m[4]), int(m[5])
        if not (wr and x == 0):                      # reference writes are not in the schedule
            ops.append((n, x, 0 if wr else r, rd, wr))
    for m in re.finditer(r"search from edge (\d+) to (\d+)", run.stdout):
        found.append((int(m[1]), int(m[2])))
    done = re.search(r"program done at (\d+) ps", run.stdout)
    assert done and ops, run.stdout[-3000:]
    return ops, found, int(done[1])


def _model_trace(cmds, cal_every):
    ops, end = g.schedule(cmds, cal_every)
    rows = [(op.perform, op.x, op.r, op.rd, int(op.cmd.op == program.WRITE)) for op in ops
            if op.cmd.op in (program.READ, program.COMPUTE, program.WRITE) and (op.x or op.r)]
    # the test sees the search after reset from the edge where ctrl's synchronised reset ends
    found = [(first + 2 if kind == "reset" else first, last) for first, last, kind in g.searches(cmds, cal_every)]
    return rows, found, end


@pytest.mark.parametrize("name,cal_every", [("column", None), ("decide", 13), ("decide_short", 13),
                                            ("cosim_cal_known", 4), ("cosim_cal_known", 13),
                                            ("rtl_cal", 5), ("rtl_cal", 13), ("rtl", 5)])
def test_schedule_matches_the_logic(tmp_path, name, cal_every):
    if name in g.BENCHES:
        prog = os.path.join(BENCHES, "programs", f"{name}.prog")
        cal_every = cal_every or g.COLUMN_CAL_EVERY
        cmds = program.read(prog)
    elif name == "cosim_cal_known":
        prog = os.path.join(CASES, "cosim_cal_known.prog")
        cmds = program.read(prog)
    else:
        cmds = program.PROGRAMS[name]()
        cmds = [c for c in cmds if not (c.op == program.RESET and c.x)]   # not modelled: a reset in a search
        prog = tmp_path / f"{name}.prog"
        program.write(cmds, prog)
    ops, found, done_ps = _icarus_trace(tmp_path, prog, cal_every)
    m_ops, m_found, end = _model_trace(cmds, cal_every)
    assert ops == m_ops
    assert found == m_found
    # the test's clock rises at (n - 1/2) 8 ns; done is set at the falling edge after edge `end`
    assert done_ps == end * 8000


# ---- the search lines of the decks, on made-up waveforms

def _run_search_deck(tmp_path, first_code, sae_late, t0_last):
    """One search from edge 1 (kind "cal"): SAE rises 2 ns after every edge (or 5 ns after edge 2 when
    sae_late), trim holds first_code over the first trial cycle and ends with bit 0 at t0_last."""
    tclk = g.TCLK
    found = [(1, 13, "cal")]
    n1, n2 = 2, 13
    sae = [(0, 0)]
    for n in range(1, 16):
        t0 = n * tclk + (5e-9 if (sae_late and n == n1) else 2e-9)
        sae += [(t0, 0), (t0 + 0.1e-9, 1.2), (n * tclk + 6e-9, 1.2), (n * tclk + 6.1e-9, 0)]
    lines = ["* search lines of gen_cosim on made-up waveforms", ".subckt fake vdd",
             "Vsae sae 0 PWL(" + " ".join(f"{t:.4e} {v}" for t, v in sae) + ")", ".ends fake", "XCOL vdd fake",
             "VDD vdd 0 1.2"]
    for k in range(6):
        v_first = 1.2 if (first_code >> k) & 1 else 0
        v_last = 1.2 if (k == 0 and t0_last) else 0
        lines.append(f"VT{k} t{k} 0 PWL(0 0 {n1 * tclk - 3e-9:.4e} {v_first} {n1 * tclk + 7e-9:.4e} {v_first} "
                     f"{n1 * tclk + 7.1e-9:.4e} 0 {n2 * tclk - 3e-9:.4e} 0 {n2 * tclk - 2.9e-9:.4e} {v_last})")
    for i in range(16):
        lines += [f"VX{i} x{i} 0 0", f"VR{i} r{i} 0 0"]
    lines += ["VWR wr 0 0", "VRD rd 0 0", ".control", f"tran 20p {16 * tclk:.4e}", "let vh = v(vdd)[0] / 2",
              g.word_let("xw", "x"), g.word_let("rw", "r"), "let cw = (v(wr) gt vh) + 2*(v(rd) gt vh)",
              g.bits_let("tw", [f"t{k}" for k in range(6)]), "let schedule_misses = 0"]
    lines += g.search_lines(found) + ["print schedule_misses", ".endc", ".end"]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    m = re.search(r"^schedule_misses = (\S+)", run.stdout, re.M)
    assert m, run.stdout
    return float(m[1])


@pytest.mark.parametrize("first_code,sae_late,t0_last,misses", [
    (32, False, True, 0),       # the search where the schedule puts it
    (48, False, True, 1),       # first trial not 100000
    (16, False, True, 1),       # first trial one bit off (a swapped order of bits)
    (32, True, True, 1),        # its SAE rise outside the cycle
    (32, False, False, 1),      # the last trial cycle without bit 0: the search ended early
])
def test_search_lines(tmp_path, first_code, sae_late, t0_last, misses):
    assert _run_search_deck(tmp_path, first_code, sae_late, t0_last) == misses
