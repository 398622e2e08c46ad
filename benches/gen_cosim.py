#!/usr/bin/env python3
"""Whole-column decks with the logic

Types out the whole-column decks with the logic in d_cosim, and their harness programs:
benches/column.sp + benches/programs/column.prog, benches/decide.sp + benches/programs/decide.prog and
benches/decide_short.sp + benches/programs/decide_short.prog (the two decide decks are run by the command
bench benches/decide.py: the full one at a corner, the short one for a mismatch sample).

Run: python3 benches/gen_cosim.py   (the outputs are committed beside this file)

The decks take the column netlist ($ROOT/column/column.sp), the bench clock, the kit tie cells and the DEC
load from head() of benches/gen_decks.py, and the logic from benches/include/logic.inc: the product logic
(rtl/ctrl.sv, rtl/calib.sv) inside the bench harness (benches/harness/), built by `make rtl` into
build/rtl/macsum_cosim.vvp (CAL_EVERY at ctrl's default, 13: no periodic search within a run; the decide
decks) or build/rtl/macsum_cosim_cal5.vvp (CAL_EVERY = COLUMN_CAL_EVERY = 5: a periodic search every 32
cycles; the column deck), which runs the program named in the model card. Every column input comes from
the logic through a kit inverter; nothing in the deck drives the column otherwise. The harness checks each
READ and COMPUTE against the program's expected bit; the decks add what the harness cannot see.

Case lists
----------
A case is one of
    ("write", row, data)        WRITE of one compute-column row
    ("read", row)               READ of one row, checked against the weight the generator tracks
    ("compute", x, thr, s)      COMPUTE of input x at threshold thr; s is the sum popcount(x AND w) that
                                the case is meant to have, checked against the tracked weights; s = thr is
                                refused (the specification leaves that decision undefined), so every
                                COMPUTE is checked, with expected = s > thr
    ("reset",)                  RESET: reset pulse, then the calibration again
    ("cal",)                    CAL: a search request (cal high for one rising edge)
each followed by a note (a string) saying what it is for. build() turns a list into program commands
(benches/program.py) and raises CaseError on anything else.

column (COLUMN_CASES, weights W_COLUMN = 0x96C3, ones in rows 0 1 6 7 9 10 12 15): the main function.
  - power-up reset and calibration; the cells start (.ic) at the complement of the weights, the reference
    at 0x5AA5, so every write below flips its cell;
  - WRITE the 16 weights, then READ them back (8 reads of 1 and 8 of 0: design-review finding 10);
  - COMPUTE at T = 1 (S = 0 with only zero-weight rows fired), the first after reset, so ctrl writes the
    reference's ones and then its zeros; a CAL right after it, which ctrl sees while it writes the
    reference: the search waits for the held COMPUTE and starts the edge after it is issued; then T = 1,
    S = 2 with the code of that search;
  - the weights read back, then T = 15 with x = all ones (S = 8, 16 rows fired in both columns);
  - write then read of the opposite value in rows 4 (a 0) and 9 (a 1): WRITE, READ, WRITE back, READ, each
    read in the cycle right after its write (finding 4: a write that reached into the next cycle would show
    in that read);
  - four COMPUTEs at T = 7 (S = 8 with x = all ones, 8 zero weights fired, and S = 6): the timer's request
    comes 32 edges after the CAL's search ended, at the edge that takes the third; that one still runs,
    the periodic search follows, and the fourth runs after it;
  - a WRITE (row 13 to 1) as the last command before a RESET, so the next calibration follows a write
    (finding 4), then READ of row 13 (the write was done before the reset) and COMPUTE at T = 8 with S = 7
    and S = 9 (x = all ones, 7 zero weights fired: finding 5), which need the new trim.
  The first SAR step comes five cycles after that write, not one: the harness pulls reset two cycles after
  the write was taken (so that the write is done), rst_n is low for one cycle, and ctrl synchronises its
  release in two flip-flops; no column operation runs in between, and every cycle precharges.
  errors = wrong decisions counted by the harness (255 on a harness ERROR or an unfinished program)
  + cells whose Q ends on the wrong side of vdd/2 (compute column against the weights written, reference
  column against T ones for the last threshold) + decisions and searches found off their scheduled cycles
  (see below).

decide (DECIDE_CASES, weights W_DECIDE = 0xAD52 by .ic, ones in rows 1 4 6 8 10 11 13 15; 3 ones in the low
byte, 5 in the high byte): S = T - 1 and S = T + 1 for every T = 1..15, 30 decisions, the expected bit
alternating 0, 1 from one decision to the next (a sense amplifier that stopped deciding would hold DEC and
fail the next one). P (rows fired) varies: P = S, P = 16 and between; rows vary.
  - T = 4: x = 0x00FF (S = 3) then 0xFF00 (S = 5), back to back;
  - finding 5 (fired zero weights load BLB_C): x = all ones at T = 7 with 8 zero weights (S = 8, DEC 1) and
    at T = 9 with 8 zero weights (S = 8, DEC 0); T = 9 therefore comes before T = 8: T = 8 needs a ninth
    one for S = 9, and writes only add ones here. A falling threshold costs ctrl one reference write, the
    same as a rising one (rows [T, ref_t) to 0), and runs that path on transistors. Every other step of T
    rises. From T = 10 on, x = all ones gives S = T + 1 with 15 - T zero weights fired;
  - the weights change by WRITE only where a sum needs it: rows 0 and 14 at T = 9, then one row before each
    of T = 10..15 (S = 16 at T = 15 needs all 16 weights 1): 8 writes;
  - ctrl writes the reference on each change of T (its .ic, 0xFFFE, is the complement of what the first
    threshold writes).
  wrong = wrong decisions counted by the harness (255 on a harness ERROR or an unfinished program)
  + decisions and searches found off their scheduled cycles.

decide_short (DECIDE_SHORT_CASES, weights W_SHORT = 0x0000 by .ic, the reference's .ic as decide's): the
deck of the 40 mismatch samples. The calibration, then S = T - 1 and S = T + 1 at T = 1, 8 and 15, each with
x = all ones and exactly S ones stored, so that 16 - S zero cells are fired in the compute column and 16 - T
in the reference (the most any sum allows; finding 5). The 16 WRITEs between the decisions each add a one
(rows spread over the column), so the expected bit alternates 0, 1. Same figures as decide.

Schedule and margins
--------------------
schedule() works out the rising edge after which each operation is performed (edge n at t = n tclk:
head()'s clock rises at tclk, 2 tclk, ...), and searches() when each search runs, from _model(): the harness
and ctrl with calib stepped edge by edge as far as the timing goes (tests/test_gen_cosim.py holds it to the
logic itself in Icarus). In short: rst_n rises at edge 1; the search after it ends at edge 15 and ctrl takes
the first command at edge 17; a command taken at edge a is performed after a + 1 and its decision lands in
result at a + 2; a COMPUTE whose threshold differs from the reference's is performed one edge later (two
after a reset: ones, then zeros), and ctrl takes nothing meanwhile; a CAL raises cal at the edge where the
line before was taken, and ctrl sees it at the next; a search request (a CAL, or 2^CAL_EVERY edges after a
search ended) raises busy at the edge after, the search starts at the first edge where no command is in
flight or held, and ends 12 edges later; a RESET waits until the last decision is compared and two edges
have passed since the last command was taken, holds rst_n low for one cycle, and the first command after
it is taken 16 edges after rst_n rises.
At each checked decision the deck measures the SAE rise after that edge and checks that it lies in that high
phase and that the column's inputs there (x0..x15, r0..r15, wr, rd after the kit inverters) are those of the
operation: a decision that fails either counts in errors / wrong (schedule_misses), so a wrong schedule
cannot pass with margins taken in the wrong cycles. Every meas has a level that is crossed in every cycle
(SAE rises in every cycle without a write) and a time inside the run, so none fails.
  margin (mV) = (V(INN side) - V(INP side)) at the SAE rise, signed so that positive points to the expected
  decision; INP = BLB_C; INN = BLB_R for a COMPUTE, BL_C for a READ. min_margin_mv is the smallest over the
  checked decisions (column: reads and computes; decide: computes); decide also prints margin_t15_mv.
For each search the deck looks at the SAE rises of its first and last trial cycles: the first must be in
its high phase with trim = 100000 (bit 5 on trial, nothing decided yet), no row fired, no write and no read;
the last must be in its high phase with trim bit 0 set (still on trial). A search that fails either counts
in schedule_misses as well.

Failures met while writing these benches (cause, fix)
-----------------------------------------------------
1. A WRITE right before a RESET was lost. The harness pulled rst_n as soon as the decisions were compared;
   ctrl's reset is asynchronous, so a WRITE taken at that edge was never launched and one taken the edge
   before was cut short in its own cycle. Fix: the harness waits two edges with nothing taken (RESET after
   a WRITE: rst_n falls two edges after the WRITE was taken); benches/program.py's rtl program now has
   writes as the last commands before each reset, read back after it (it fails on the old harness).
2. The complement dac bridges (out_low = vdd, out_high = 0) step instead of ramping (XSPICE's dac_bridge
   ramps only toward an out_high above out_low): logic.inc's d_cosim delay was raised from 0.430 to
   0.530 ns, so the column nets still cross at the kit's slow clock-to-output plus the inverter.
"""

import dataclasses
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import program  # noqa: E402
from gen_decks import ALL, ROWS, column_instance, flips_lines, head, ic_lines, therm  # noqa: E402

TCLK = 8e-9                 # the benches' clock: writes need 8 ns at ss 1.0 V 85 C
CAL_EDGES = 14              # rising edges from rst_n rising to cal_done (rtl/ctrl.sv)
DEFAULT_CAL_EVERY = 13      # ctrl's default (rtl/ctrl.sv, rtl/notes.md)
T_BRIDGE = 0.631e-9         # clk edge to a status net (err, done) crossing vdd/2 (logic.inc)
T_TAIL = 2e-9               # run on this long after `done` is launched
PROGRAM_DIR = os.path.join(HERE, "programs")


class CaseError(ValueError):
    """A case list entry that is not in the format, or whose claimed sum is wrong or undefined."""


def onehot(row):
    return 1 << row


def rows(*which):
    """The word with bits `which` set."""
    word = 0
    for row in which:
        if not isinstance(row, int) or isinstance(row, bool) or not 0 <= row < ROWS:
            raise CaseError(f"row {row!r} is not in 0..{ROWS - 1}")
        word |= 1 << row
    return word


def popcount(word):
    return bin(word).count("1")


def _word(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= ALL:
        raise CaseError(f"{what} = {value!r} is not a 16-bit word")
    return value


def _small(value, top, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise CaseError(f"{what} = {value!r} is not an integer in 0..{top}")
    return value


# ---------------------------------------------------------------------------------------------------------
# case lists

def build(cases, weights):
    """Program commands from a case list, with the compute column's weights tracked from `weights` through
    the writes. Returns (commands, weights at the end). Raises CaseError on a garbled case, a claimed sum
    that differs from popcount(x AND w), or a sum equal to the threshold."""
    w = _word(weights, "weights")
    cmds = []
    for number, case in enumerate(cases):
        where = f"case {number} {case!r}"
        if not isinstance(case, tuple) or not case or not isinstance(case[-1], str):
            raise CaseError(f"{where}: not a tuple ending in a note")
        kind, args = case[0], case[1:-1]
        try:
            if kind == "write" and len(args) == 2:
                row, data = _small(args[0], ROWS - 1, "row"), _small(args[1], 1, "data")
                cmds.append(program.write_op(row, data))
                w = (w & ~onehot(row)) | (data << row)
            elif kind == "read" and len(args) == 1:
                cmds.append(program.read_op(_small(args[0], ROWS - 1, "row"), w))
            elif kind == "compute" and len(args) == 3:
                x, thr, s = _word(args[0], "x"), _small(args[1], 15, "thr"), _small(args[2], ROWS, "s")
                if popcount(x & w) != s:
                    raise CaseError(f"sum {popcount(x & w)}, not {s}, with weights {w:04x}")
                if s == thr:
                    raise CaseError(f"S = T = {s} is undefined and is never checked")
                cmds.append(program.compute_op(x, thr, w))
            elif kind == "reset" and not args:
                cmds.append(program.reset_op())
            elif kind == "cal" and not args:
                cmds.append(program.cal_op())
            else:
                raise CaseError("unknown kind or wrong number of fields")
        except (CaseError, program.ProgramError) as error:
            raise CaseError(f"{where}: {error}") from None
    return cmds, w


W_COLUMN = rows(0, 1, 6, 7, 9, 10, 12, 15)          # 0x96C3
REF_IC_COLUMN = 0x5AA5
COLUMN_CAL_EVERY = 5                                # the column bench's logic: a periodic search every 32 cycles
_S6_T7 = rows(0, 1, 6, 7, 9, 10) | rows(2, 3)       # S = 6 with two zero weights fired
COLUMN_CASES = (
    [("write", r, (W_COLUMN >> r) & 1, "the weights, each write flipping its cell") for r in range(ROWS)]
    + [("compute", rows(2, 3, 4, 5), 1, 0, "T = 1, S = 0: zero-weight rows only; reference written after reset"),
       ("cal", "search request while ctrl writes the reference: the search waits for the held COMPUTE"),
       ("compute", rows(0, 1, 8), 1, 2, "T = 1, S = 2, with the code of that search")]
    + [("read", r, "read back, 8 ones and 8 zeros (finding 10)") for r in range(ROWS)]
    + [("compute", ALL, 15, 8, "T = 15: reference of 15 ones, 16 rows fired in both columns"),
       ("write", 4, 1, "write then read of the opposite value (finding 4): row 4 holds 0"),
       ("read", 4, "read 1 right after its write"),
       ("write", 4, 0, "row 4 back to 0"),
       ("read", 4, "read 0 right after its write"),
       ("write", 9, 0, "row 9 holds 1"),
       ("read", 9, "read 0 right after its write"),
       ("write", 9, 1, "row 9 back to 1"),
       ("read", 9, "read 1 right after its write"),
       ("compute", ALL, 7, 8, "T = 7, S = 8, x = all ones, 8 zero weights fired"),
       ("compute", _S6_T7, 7, 6, "T = 7, S = 6"),
       ("compute", ALL, 7, 8, "T = 7, S = 8, taken at the edge of the periodic request: it still runs"),
       ("compute", _S6_T7, 7, 6, "T = 7, S = 6, after the periodic search"),
       ("write", 13, 1, "last write before the reset (finding 4): row 13 to 1"),
       ("reset", "the calibration again, after a write"),
       ("read", 13, "the write before the reset was done"),
       ("compute", rows(0, 1, 6, 7, 9, 10, 12) | rows(2, 3), 8, 7, "T = 8, S = 7 with the new trim"),
       ("compute", ALL, 8, 9, "T = 8, S = 9, x = all ones, 7 zero weights fired (finding 5)")])

W_DECIDE = rows(1, 4, 6, 8, 10, 11, 13, 15)         # 0xAD52
REF_IC_DECIDE = ALL ^ therm(1)                      # 0xFFFE: the complement of what T = 1 writes
_ZEROS_D = rows(0, 2, 3, 5, 7, 9, 12, 14)
DECIDE_CASES = [
    ("compute", rows(0, 3, 12), 1, 0, "T = 1, S = 0: three zero-weight rows fired; reference after reset"),
    ("compute", rows(1, 15), 1, 2, "T = 1, S = 2, P = S"),
    ("compute", rows(10, 2, 5, 7, 9, 14), 2, 1, "T = 2, S = 1, P = 6"),
    ("compute", rows(4, 8, 13), 2, 3, "T = 2, S = 3, P = S"),
    ("compute", rows(6, 11) | _ZEROS_D, 3, 2, "T = 3, S = 2, P = 10: all zero weights fired"),
    ("compute", rows(1, 4, 10, 15, 3), 3, 4, "T = 3, S = 4, P = 5"),
    ("compute", 0x00FF, 4, 3, "T = 4, x = 0x00FF, S = 3; back to back with the next"),
    ("compute", 0xFF00, 4, 5, "T = 4, x = 0xFF00, S = 5"),
    ("compute", rows(6, 8, 11, 13), 5, 4, "T = 5, S = 4, P = S"),
    ("compute", rows(1, 4, 6, 10, 11, 15) | rows(0, 2, 3, 5, 7, 9, 12), 5, 6, "T = 5, S = 6, P = 13"),
    ("compute", rows(4, 8, 10, 13, 15, 14), 6, 5, "T = 6, S = 5, P = 6"),
    ("compute", rows(1, 4, 8, 10, 11, 13, 15), 6, 7, "T = 6, S = 7, P = S"),
    ("compute", ALL & ~rows(13, 15), 7, 6, "T = 7, S = 6, P = 14"),
    ("compute", ALL, 7, 8, "T = 7, S = 8, x = all ones, 8 zero weights fired (finding 5)"),
    ("compute", ALL, 9, 8, "T = 9 before T = 8: S = 8, x = all ones, 8 zero weights fired (finding 5)"),
    ("write", 0, 1, "S = 10 needs 10 ones"),
    ("write", 14, 1, "ones in rows 0 1 4 6 8 10 11 13 14 15"),
    ("compute", rows(0, 1, 4, 6, 8, 10, 11, 13, 14, 15), 9, 10, "T = 9, S = 10, P = S"),
    ("compute", rows(0, 1, 4, 6, 8, 10, 11, 2, 3, 5), 8, 7, "T = 8 (falling threshold), S = 7, P = 10"),
    ("compute", rows(0, 1, 4, 6, 8, 10, 11, 13, 14, 2, 7, 12), 8, 9, "T = 8, S = 9, P = 12"),
    ("write", 5, 1, "11 ones"),
    ("compute", ALL & ~rows(0, 15) & ~rows(2, 3, 7, 9, 12), 10, 9, "T = 10, S = 9, P = S"),
    ("compute", ALL, 10, 11, "T = 10, S = 11, x = all ones, 5 zero weights fired"),
    ("write", 9, 1, "12 ones"),
    ("compute", rows(0, 1, 4, 5, 6, 8, 9, 10, 11, 13, 2, 7), 11, 10, "T = 11, S = 10, P = 12"),
    ("compute", ALL, 11, 12, "T = 11, S = 12, x = all ones"),
    ("write", 2, 1, "13 ones"),
    ("compute", ALL & ~rows(3, 7, 12) & ~rows(6, 11), 12, 11, "T = 12, S = 11, P = S"),
    ("compute", ALL, 12, 13, "T = 12, S = 13, x = all ones"),
    ("write", 12, 1, "14 ones"),
    ("compute", ALL & ~rows(0, 14), 13, 12, "T = 13, S = 12, P = 14: zero weights in rows 3 and 7 fired"),
    ("compute", ALL, 13, 14, "T = 13, S = 14, x = all ones"),
    ("write", 7, 1, "15 ones"),
    ("compute", ALL & ~rows(3) & ~rows(1, 13), 14, 13, "T = 14, S = 13, P = S"),
    ("compute", ALL, 14, 15, "T = 14, S = 15, x = all ones, one zero weight fired"),
    ("write", 3, 1, "all 16 weights 1"),
    ("compute", ALL & ~rows(0, 9), 15, 14, "T = 15, S = 14, P = S"),
    ("compute", ALL, 15, 16, "T = 15, S = 16, x = all ones"),
]


W_SHORT = 0x0000                                    # no ones: S = 0 with all 16 rows fired
REF_IC_SHORT = REF_IC_DECIDE
_ONES_ORDER = (15, 0, 8, 7, 3, 12, 4, 11, 1, 14, 5, 10, 2, 13, 6, 9)   # rows written to 1, spread over the column


def _short_cases():
    """S = T - 1 and T + 1 at T = 1, 8 and 15, each with x = all ones and exactly S ones stored: 16 - S zero
    cells fired, the most any sum allows; the ones are written between the decisions."""
    cases, ones = [], 0
    for thr in (1, 8, 15):
        for s in (thr - 1, thr + 1):
            while ones < s:
                cases.append(("write", _ONES_ORDER[ones], 1, f"{ones + 1} one" + ("s" if ones else "")))
                ones += 1
            cases.append(("compute", ALL, thr, s, f"T = {thr}, S = {s}, x = all ones, {16 - s} zero cells fired"))
    return cases


DECIDE_SHORT_CASES = _short_cases()


# ---------------------------------------------------------------------------------------------------------
# schedule

@dataclasses.dataclass(frozen=True)
class Op:
    """One command and the rising edge after which the column performs it (edge n at t = n tclk)."""
    index: int              # position in the program
    cmd: program.Command
    taken: int              # the edge at which ctrl takes it (for a RESET: rst_n falls at this edge)
    perform: int            # performed in the high phase after this edge (RESET: rst_n rises at it)
    x: int = 0              # the column's row inputs during the operation
    r: int = 0
    rd: int = 0

    @property
    def decides(self):
        return self.cmd.op in (program.READ, program.COMPUTE)


def schedule(cmds, cal_every=None):
    """The Op of every command, and the edge whose falling edge sets `done` (the program's end), from the
    edge-by-edge model in _model() with CAL_EVERY = cal_every (default DEFAULT_CAL_EVERY). Edge n is at
    t = n tclk. Raises ProgramError for anything that is not a list of program Commands, for a RESET with
    x > 0 (a reset during a search, not modelled) and for a CAL_EVERY outside 4..30."""
    ops, end, _ = _model(cmds, DEFAULT_CAL_EVERY if cal_every is None else cal_every)
    return ops, end


def searches(cmds, cal_every=None):
    """The searches of a program in the same model: (first edge, end edge, kind) each, kind "reset" (its
    first edge is the one where rst_n rose), "cal" or "periodic"; a search that starts at edge s ends at
    s + 12, and its trial codes are launched at the falling edges after s .. s + 11."""
    return _model(cmds, DEFAULT_CAL_EVERY if cal_every is None else cal_every)[2]


def _model(cmds, cal_every):
    """The harness (benches/harness/macsum_harness.sv) and ctrl with calib (rtl/ctrl.sv, rtl/calib.sv),
    edge by edge, as far as the timing goes: at each rising edge e, the values after edge e - 1 give
    those after e. Returns (ops, end, searches)."""
    cmds = list(cmds)
    for c in cmds:
        if not isinstance(c, program.Command):
            raise program.ProgramError(f"{c!r} is not a Command")
        if c.op == program.RESET and c.x != 0:
            raise program.ProgramError("the schedule does not model a RESET with x > 0")
    if isinstance(cal_every, bool) or not isinstance(cal_every, int) or not 4 <= cal_every <= 30:
        raise program.ProgramError(f"CAL_EVERY = {cal_every!r} is not an integer in 4..30")
    top = (1 << cal_every) - 1
    decides = (program.READ, program.COMPUTE)
    taken, perform, found = {}, {}, []
    # the harness
    hs, rcount, pc, presenting, cal, cal_left, cal_edge, quiet = "reset", 1, 0, None, False, 0, -10, 2
    h_ref = None                  # the threshold the harness expects in the reference (None: unknown)
    due = []                      # (edge where a decision lands in result, command), compared at the fall after
    done = None                   # the edge whose rising or falling edge sets done
    # ctrl and calib
    release = None                # edge at which rst_n rose (None: rst_n low)
    state, ref_t, held = "idle", None, None
    search_first, search_end, kind = 0, 10 ** 9, "reset"    # searching after edge n while n < search_end
    cal_done, req, req_kind, tick, cal_q = False, False, None, 0, True
    e = 0
    while done is None:
        e += 1
        if e > 100000:
            raise program.ProgramError("the program does not end in the model")
        srch = e - 1 < search_end
        busy = srch or req or state != "idle"
        # ---- ctrl and calib (rst_i, ctrl's synchronised reset, is high after release + 2)
        n_state, n_req, n_tick, n_cal_q, n_cal_done = state, req, tick, cal_q, cal_done
        if release is not None and e - 1 >= release + 2:
            idle = state == "idle"
            if idle and not busy:
                if presenting is not None:
                    c = cmds[presenting]
                    taken[presenting] = e
                    if c.op == program.COMPUTE and c.thr != ref_t:
                        n_state = "zero" if ref_t is None and c.thr != 0 else "comp"
                        held = presenting
                    else:
                        perform[presenting] = e + 1
                    if c.op == program.COMPUTE:
                        ref_t = c.thr
            elif state == "zero":
                n_state = "comp"
            elif state == "comp":
                perform[held] = e + 1
                n_state, held = "idle", None
            start = req and idle and not srch
            rise = cal and not cal_q
            expire = not srch and not req and tick == top
            if srch and e == search_end:
                found.append((search_first, search_end, kind))
                n_cal_done = True
            if start:
                search_first, search_end, kind = e, e + 12, req_kind
            if not req and (rise or expire):
                req_kind = "cal" if rise else "periodic"
            n_req = False if start else (req or rise or expire)
            n_tick = 0 if (srch or req) else (tick + 1) & top
            n_cal_q = cal
        # ---- the harness
        n_cal = cal
        if cal_left > 0:
            cal_left -= 1
            if cal_left == 0:
                n_cal = False
        if hs == "end":
            done = e
        pull = start_run = False
        if hs == "reset":
            if rcount > 1:
                rcount -= 1
            else:
                release, hs = e, "cal"
                search_first, search_end, kind = e, e + CAL_EDGES, "reset"
        elif hs == "cal" and cal_done and not busy:
            hs, start_run = "run", True
        if hs == "run" and not busy and done is None:
            due = [d for d in due if d[0] >= e]
            if presenting is not None:
                c = cmds[presenting]
                if taken.get(presenting) != e:
                    raise program.ProgramError(f"model: command {presenting} taken at {taken.get(presenting)}, "
                                               f"the harness says {e}")
                if c.op in decides:
                    delay = 0
                    if c.op == program.COMPUTE:
                        delay = (2 if c.thr != 0 else 1) if h_ref is None else int(c.thr != h_ref)
                        h_ref = c.thr
                    due.append((e + delay + 2, presenting))
            quiet = 0 if presenting is not None else min(quiet + 1, 2)
            presenting = None
            if pc < len(cmds):
                c = cmds[pc]
                if c.op == program.RESET:
                    if not due and quiet == 2 and e > cal_edge + 1:
                        pull = True
                        taken[pc], perform[pc] = e, e + 1
                        pc += 1
                elif c.op == program.CAL:
                    n_cal, cal_left, cal_edge = True, c.x, e
                    taken[pc], perform[pc] = e, e + 1
                    pc += 1
                else:
                    presenting = pc
                    pc += 1
            elif not due and e > cal_edge + 1:
                hs = "end"
        cal = n_cal
        state, req, tick, cal_q, cal_done = n_state, n_req, n_tick, n_cal_q, n_cal_done
        if pull:
            hs, rcount, cal, cal_left, h_ref = "reset", 1, False, 0, None
            release, state, ref_t, held = None, "idle", None, None
            search_first, search_end, kind = e, 10 ** 9, "reset"
            cal_done, req, req_kind, tick, cal_q = False, False, None, 0, True
        # the falling edge after e: the decision due at e is compared; the last one ends the program
        if done is None and hs == "run" and due and due[0][0] == e:
            due = due[1:]
            if not due and presenting is None and pc >= len(cmds):
                done = e
    for at, i in due:
        raise program.ProgramError(f"model: the decision of command {i} is still pending at the end")
    ops = []
    for i, c in enumerate(cmds):
        if i not in taken or i not in perform:
            raise program.ProgramError(f"model: command {i} is never performed")
        a, n = taken[i], perform[i]
        if c.op == program.COMPUTE:
            ops.append(Op(i, c, a, n, x=c.x, r=therm(max(popcount(c.x), c.thr))))
        elif c.op == program.READ:
            ops.append(Op(i, c, a, n, x=onehot(c.wrow), rd=1))
        elif c.op == program.WRITE:
            ops.append(Op(i, c, a, n, x=onehot(c.wrow)))
        else:
            ops.append(Op(i, c, a, n))
    return ops, done, found


def t_stop(end):
    """Run length: `done` is launched by the falling edge after edge `end` at the latest."""
    return (end + 0.5) * TCLK + T_BRIDGE + T_TAIL


# ---------------------------------------------------------------------------------------------------------
# decks

PORTS = {**{f"x{i}": f"x{i}" for i in range(ROWS)}, **{f"r{i}": f"r{i}" for i in range(ROWS)},
         **{n: n for n in ("wr", "dc", "dr", "rd")}, **{f"t{k}": f"t{k}" for k in range(6)}}


def cosim_head(name, title, about, end, cal_every):
    """head() of gen_decks with this generator named and the run's own length."""
    lines = head(f"{name}: {title}", "8n", end)
    out = []
    for line in lines:
        if line.startswith("* Generated by"):
            out += ["* Generated by benches/gen_cosim.py (head() from benches/gen_decks.py); do not edit.",
                    "* The case list, the schedule of each decision and the figures are described there. The",
                    f"* logic runs from build/rtl/{vvp_name(cal_every)} (make rtl) with benches/programs/"
                    f"{name}.prog.",
                    f"* Cases: {about}."]
            continue
        elif line.startswith(".csparam tstop"):
            line = f".csparam tstop={t_stop(end):.4e}"
        out.append(line)
    return out


def vvp_name(cal_every):
    """The logic build of mk/rtl.mk for a CAL_EVERY: ctrl's default, or the column bench's."""
    if cal_every == DEFAULT_CAL_EVERY:
        return "macsum_cosim.vvp"
    if cal_every == COLUMN_CAL_EVERY:
        return f"macsum_cosim_cal{cal_every}.vvp"
    raise CaseError(f"mk/rtl.mk builds no logic with CAL_EVERY = {cal_every}")


def logic_lines(name, cal_every):
    what = "ctrl's default" if cal_every == DEFAULT_CAL_EVERY else "the bench's own"
    return [
        "* the logic: harness + ctrl + calib in d_cosim (benches/include/logic.inc), running the program;",
        f"* CAL_EVERY = {cal_every} ({what}: a periodic search every {1 << cal_every} cycles)",
        ".model macsum_logic d_cosim simulation=\"ivlng\" delay={logic_delay}",
        f"+ sim_args=[\"$ROOT/build/rtl/{vvp_name(cal_every)}\" \"+prog:$ROOT/benches/programs/{name}.prog\"]",
        ".include $ROOT/benches/include/logic.inc",
    ]


def word_let(name, prefix):
    terms = " + ".join(f"{1 << i}*(v({prefix}{i}) gt vh)" for i in range(ROWS))
    return f"let {name} = {terms}"


def bits_let(name, nets):
    terms = " + ".join(f"{1 << k}*(v({net}) gt vh)" for k, net in enumerate(nets))
    return f"let {name} = {terms}"


def bits_at_end(name, nets):
    terms = " + ".join(f"{1 << k}*(v({net})[n] gt vh)" for k, net in enumerate(nets))
    return f"let {name} = {terms}"


def decision_lines(ops, t15=False):
    """Per checked decision: SAE rise after its edge, the schedule check, and the signed margin."""
    c = ["let schedule_misses = 0", "let min_margin_mv = 1e4"]
    if t15:
        c.append("let margin_t15_mv = 1e4")
    for op in ops:
        if not (op.decides and op.cmd.check):
            continue
        k, n = op.index, op.perform
        inn = "xcol.blc" if op.cmd.op == program.READ else "xcol.blbr"
        sign = "" if op.cmd.expected else "-"
        what = (f"READ row {op.cmd.wrow}" if op.cmd.op == program.READ
                else f"COMPUTE x {op.cmd.x:04x} T {op.cmd.thr}")
        c += [f"* program command {k}: {what}, expected {op.cmd.expected}, performed after edge {n}",
              f"meas tran ts{k} when v(xcol.sae)=$&vh rise=1 td={n * TCLK:.4e}",
              f"meas tran xw{k} find xw at=ts{k}",
              f"meas tran rw{k} find rw at=ts{k}",
              f"meas tran cw{k} find cw at=ts{k}",
              f"meas tran vp{k} find v(xcol.blbc) at=ts{k}",
              f"meas tran vn{k} find v({inn}) at=ts{k}",
              f"let schedule_misses = schedule_misses + ((((ts{k} gt {(n + 0.5) * TCLK:.4e}) + "
              f"(abs(xw{k} - {op.x}) gt 0.5)) + ((abs(rw{k} - {op.r}) gt 0.5) + (abs(cw{k} - {2 * op.rd}) gt 0.5))) "
              "gt 0)",
              f"let m{k} = {sign}1000 * (vn{k} - vp{k})",
              f"if m{k} < min_margin_mv", f"  let min_margin_mv = m{k}", "end"]
        if t15 and op.cmd.op == program.COMPUTE and op.cmd.thr == 15:
            c += [f"if m{k} < margin_t15_mv", f"  let margin_t15_mv = m{k}", "end"]
    return c


def search_lines(found):
    """Per search: its first trial (code 32, no row fired, no write or read) and its last (bit 0 set) at the
    SAE rises of the cycles the schedule gives them; a search off its cycles counts in schedule_misses."""
    c = []
    for k, (first, last_edge, kind) in enumerate(found):
        # the first trial is launched at the falling edge after the search's first edge (after reset: after
        # release + 2, when ctrl's synchronised reset ends) and decided in the cycle after the next rise
        n1 = first + (3 if kind == "reset" else 1)
        n2 = n1 + 11
        c += [f"* search {k} ({kind}): first trial decided after edge {n1}, last after edge {n2}",
              f"meas tran sa{k} when v(xcol.sae)=$&vh rise=1 td={n1 * TCLK:.4e}",
              f"meas tran sta{k} find tw at=sa{k}",
              f"meas tran sxa{k} find xw at=sa{k}",
              f"meas tran sra{k} find rw at=sa{k}",
              f"meas tran sca{k} find cw at=sa{k}",
              f"meas tran sb{k} when v(xcol.sae)=$&vh rise=1 td={n2 * TCLK:.4e}",
              f"meas tran stb{k} find v(t0) at=sb{k}",
              f"let schedule_misses = schedule_misses + ((((sa{k} gt {(n1 + 0.5) * TCLK:.4e}) + "
              f"(abs(sta{k} - 32) gt 0.5)) + ((sxa{k} gt 0.5) + (sra{k} gt 0.5) + (sca{k} gt 0.5)) + "
              f"((sb{k} gt {(n2 + 0.5) * TCLK:.4e}) + (stb{k} lt vh))) gt 0)"]
    return c


# Simulator tolerances of the two d_cosim decks. With an XSPICE 'A' device in the deck, ngspice cuts trtol from
# 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which the decks without logic do not get; and the
# [spice] options' reltol of 1e-4 serves the offset bench's 0.03 mV searches. Here: ngspice's default reltol and
# the trtol of every other bench. Compared on decide at tt to 180 ns (first decision) against reltol 1e-4,
# trtol 1: margin 18.65 against 18.15 mV, 0.37 times the run time (doc/design_notes.md, "CI time").
TOLERANCE_LINES = ["* tolerances: reltol 1e-3, trtol 7 (see benches/gen_cosim.py)",
                   "option reltol=1e-3", "set xtrtol=7"]


def deck(name, title, about, cmds, wc_ic, wr_ic, final=None, t15=False, figure="errors",
         cal_every=DEFAULT_CAL_EVERY):
    """The deck of one bench: a title of a few words, its cases in one line (about). final = (compute
    weights, reference weights) expected in the cells at the end, or None for no cell check; cal_every:
    CAL_EVERY of the logic build it runs."""
    ops, end = schedule(cmds, cal_every)
    found = searches(cmds, cal_every)
    lines = cosim_head(name, title, about, end, cal_every)
    lines += logic_lines(name, cal_every)
    lines.append(column_instance(PORTS))
    lines += ic_lines(wc_ic, wr_ic)
    logic_nets = ([f"x{i}" for i in range(ROWS)] + [f"r{i}" for i in range(ROWS)] + ["wr", "rd"]
                  + [f"t{k}" for k in range(6)] + [f"err{k}" for k in range(8)] + ["done"])
    save = ["v(vdd)", "v(xcol.sae)", "v(xcol.blbc)", "v(xcol.blc)", "v(xcol.blbr)"]
    save += [f"v({n})" for n in logic_nets]
    if final is not None:
        save += [f"v(xcol.xb{col}{i}.q)" for col in "cr" for i in range(ROWS)]
    c = [".control", "set num_threads=1"] + TOLERANCE_LINES + ["save " + " ".join(save), "tran 50p $&tstop",
         "let vh = v(vdd)[0] / 2", "let n = length(time) - 1",
         "* column inputs as words, for the schedule check",
         word_let("xw", "x"), word_let("rw", "r"), "let cw = (v(wr) gt vh) + 2*(v(rd) gt vh)",
         bits_let("tw", [f"t{k}" for k in range(6)])]
    c += decision_lines(ops, t15)
    c += search_lines(found)
    c += ["* the harness: wrong decisions (err0 = LSB); 255 when it never finished (an ERROR keeps done low)",
          bits_at_end("harness_errors", [f"err{k}" for k in range(8)]),
          "let prog_done = v(done)[n] gt vh",
          "if prog_done < 0.5", "  let harness_errors = 255", "end",
          bits_at_end("trim_code", [f"t{k}" for k in range(6)])]
    if final is not None:
        c.append("let cell_errors = 0")
        c += flips_lines(final[0], final[1], f"{t_stop(end) - 0.5e-9:.4e}", "cell_errors")
        c.append(f"let {figure} = harness_errors + cell_errors + schedule_misses")
        shown = [figure, "min_margin_mv", "trim_code", "harness_errors", "cell_errors", "schedule_misses"]
    else:
        c.append(f"let {figure} = harness_errors + schedule_misses")
        shown = [figure, "trim_code", "min_margin_mv"] + (["margin_t15_mv"] if t15 else []) + [
            "harness_errors", "schedule_misses"]
    c += [f"print {n}" for n in shown] + [".endc"]
    return lines + c + [".end"], ops, end


def column_bench():
    cmds, w_end = build(COLUMN_CASES, W_COLUMN)
    thr_end = [c.thr for c in cmds if c.op == program.COMPUTE][-1]
    lines, ops, end = deck("column", "whole column with the logic", "write, read back, compute, search on a "
                           "request and a periodic one, reset after a write", cmds, ALL ^ W_COLUMN, REF_IC_COLUMN,
                           final=(w_end, therm(thr_end)), cal_every=COLUMN_CAL_EVERY)
    return lines, cmds, ops, end


def decide_bench():
    cmds, _ = build(DECIDE_CASES, W_DECIDE)
    lines, ops, end = deck("decide", "decisions one count from the threshold",
                           "S = T - 1 and T + 1 for T = 1..15 after calibration", cmds,
                           W_DECIDE, REF_IC_DECIDE, t15=True, figure="wrong")
    return lines, cmds, ops, end


def decide_short_bench():
    cmds, _ = build(DECIDE_SHORT_CASES, W_SHORT)
    lines, ops, end = deck("decide_short", "short decide deck for mismatch samples",
                           "S = T - 1 and T + 1 at T = 1, 8, 15 with the most zero cells fired, after "
                           "calibration", cmds, W_SHORT, REF_IC_SHORT,
                           t15=True, figure="wrong")
    return lines, cmds, ops, end


BENCHES = {"column": column_bench, "decide": decide_bench, "decide_short": decide_short_bench}


def main():
    os.makedirs(PROGRAM_DIR, exist_ok=True)
    for name, fn in BENCHES.items():
        lines, cmds, ops, end = fn()
        with open(os.path.join(HERE, f"{name}.sp"), "w") as f:
            f.write("\n".join(lines) + "\n")
        program.write(cmds, os.path.join(PROGRAM_DIR, f"{name}.prog"),
                      title=f"{name} bench", by="benches/gen_cosim.py")
        decisions = sum(op.decides and op.cmd.check for op in ops)
        print(f"{name}: {len(cmds)} commands, {decisions} checked decisions, {t_stop(end) / TCLK:.2f} cycles")


if __name__ == "__main__":
    main()
