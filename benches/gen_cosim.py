#!/usr/bin/env python3
"""Types out the two whole-column benches with the logic in d_cosim, and their harness programs:
benches/column.sp + benches/programs/column.prog and benches/decide.sp + benches/programs/decide.prog.

Run: python3 benches/gen_cosim.py   (the outputs are committed beside this file)

Both decks take the column netlist ($ROOT/column/column.sp), the bench clock, the kit tie cells and the DEC
load from head() of benches/gen_decks.py, and the logic from benches/include/logic.inc: the product logic
(rtl/ctrl.sv, rtl/calib.sv) inside the bench harness (benches/harness/), built by `make rtl` into
build/rtl/macsum_cosim.vvp, which runs the program named in the model card. Every column input comes from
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
each followed by a note (a string) saying what it is for. build() turns a list into program commands
(benches/program.py) and raises CaseError on anything else.

column (COLUMN_CASES, weights W_COLUMN = 0x96C3, ones in rows 0 1 6 7 9 10 12 15): the main function.
  - power-up reset and calibration; the cells start (.ic) at the complement of the weights, the reference
    at 0x5AA5, so every write below flips its cell;
  - WRITE the 16 weights, then READ them back (8 reads of 1 and 8 of 0: design-review finding 10);
  - COMPUTE at T = 1 (S = 0 with only zero-weight rows fired, S = 2), the first after reset, so ctrl writes
    the reference's ones and then its zeros; then T = 15 with x = all ones (S = 8, 16 rows fired in both
    columns);
  - write then read of the opposite value in rows 4 (a 0) and 9 (a 1): WRITE, READ, WRITE back, READ, each
    read in the cycle right after its write (finding 4: a write that reached into the next cycle would show
    in that read);
  - a WRITE (row 13 to 1) as the last command before a RESET, so the next calibration follows a write
    (finding 4), then READ of row 13 (the write was done before the reset) and COMPUTE at T = 8 with S = 7
    and S = 9 (x = all ones, 7 zero weights fired: finding 5), which need the new trim.
  The first SAR step comes five cycles after that write, not one: the harness pulls reset two cycles after
  the write was taken (so that the write is done), rst_n is low for one cycle, and ctrl synchronises its
  release in two flip-flops; no column operation runs in between, and every cycle precharges.
  errors = wrong decisions counted by the harness (255 on a harness ERROR or an unfinished program)
  + cells whose Q ends on the wrong side of vdd/2 (compute column against the weights written, reference
  column against T ones for the last threshold) + decisions found off their scheduled cycle (see below).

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
  + decisions found off their scheduled cycle.

Schedule and margins
--------------------
schedule() works out, from the latencies documented in rtl/ctrl.sv and benches/harness/macsum_harness.sv,
the rising edge after which each operation is performed (edge n at t = n tclk: head()'s clock rises at
tclk, 2 tclk, ...): rst_n rises at edge 1; ctrl takes the first command at edge 17 (cal_done at the 14th
edge after rst_n rises, the harness presents at the next one); a command taken at edge a is performed after
a + 1 and its decision lands in result at a + 2; a COMPUTE whose threshold differs from the reference's is
performed one edge later (two after a reset: ones, then zeros), and ctrl takes nothing meanwhile; a RESET
waits until the last decision is compared and two edges have passed since the last command was taken,
holds rst_n low for one cycle, and the first command after it is taken 16 edges after rst_n rises.
At each checked decision the deck measures the SAE rise after that edge and checks that it lies in that high
phase and that the column's inputs there (x0..x15, r0..r15, wr, rd after the kit inverters) are those of the
operation: a decision that fails either counts in errors / wrong (schedule_misses), so a wrong schedule
cannot pass with margins taken in the wrong cycles. Every meas has a level that is crossed in every cycle
(SAE rises in every cycle without a write) and a time inside the run, so none fails.
  margin (mV) = (V(INN side) - V(INP side)) at the SAE rise, signed so that positive points to the expected
  decision; INP = BLB_C; INN = BLB_R for a COMPUTE, BL_C for a READ. min_margin_mv is the smallest over the
  checked decisions (column: reads and computes; decide: computes); decide also prints margin_t15_mv.

What was run, and the failures met, are listed at the end of this docstring.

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
RELEASE_AT_POWER_UP = 1     # the harness releases rst_n at the first rising edge
CAL_EDGES = 14              # rising edges from rst_n rising to cal_done (rtl/ctrl.sv)
FIRST_TAKE = CAL_EDGES + 2  # ctrl takes the first command this many edges after rst_n rises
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
            else:
                raise CaseError("unknown kind or wrong number of fields")
        except (CaseError, program.ProgramError) as error:
            raise CaseError(f"{where}: {error}") from None
    return cmds, w


W_COLUMN = rows(0, 1, 6, 7, 9, 10, 12, 15)          # 0x96C3
REF_IC_COLUMN = 0x5AA5
COLUMN_CASES = (
    [("write", r, (W_COLUMN >> r) & 1, "the weights, each write flipping its cell") for r in range(ROWS)]
    + [("read", r, "read back, 8 ones and 8 zeros (finding 10)") for r in range(ROWS)]
    + [("compute", rows(2, 3, 4, 5), 1, 0, "T = 1, S = 0: zero-weight rows only; reference written after reset"),
       ("compute", rows(0, 1, 8), 1, 2, "T = 1, S = 2"),
       ("compute", ALL, 15, 8, "T = 15: reference of 15 ones, 16 rows fired in both columns"),
       ("write", 4, 1, "write then read of the opposite value (finding 4): row 4 holds 0"),
       ("read", 4, "read 1 right after its write"),
       ("write", 4, 0, "row 4 back to 0"),
       ("read", 4, "read 0 right after its write"),
       ("write", 9, 0, "row 9 holds 1"),
       ("read", 9, "read 0 right after its write"),
       ("write", 9, 1, "row 9 back to 1"),
       ("read", 9, "read 1 right after its write"),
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


def schedule(cmds):
    """The Op of every command, and the edge whose falling edge sets `done` (the program's end).

    Raises ProgramError for anything that is not a list of program Commands."""
    cmds = list(cmds)
    for c in cmds:
        if not isinstance(c, program.Command):
            raise program.ProgramError(f"{c!r} is not a Command")
    release = RELEASE_AT_POWER_UP
    take = release + FIRST_TAKE          # next edge at which ctrl can take a command
    last_taken = None                    # edge of the last command taken since the last reset
    last_result = None                   # edge where the last decision lands in result
    ref_t = None                         # threshold held in the reference (None after reset)
    ops = []
    for i, c in enumerate(cmds):
        if c.op == program.RESET:
            # the harness looks at a RESET at the edge of the last take and every edge after; it needs
            # the decisions compared (the edge after the last result) and two edges with nothing taken
            at = take - 1 if last_taken is None else last_taken
            if last_taken is not None:
                at = max(at, last_taken + 2)
            if last_result is not None:
                at = max(at, last_result + 1)
            release = at + 1
            ops.append(Op(i, c, at, release))
            take = release + FIRST_TAKE
            last_taken = last_result = ref_t = None
            continue
        a = take
        if c.op == program.COMPUTE:
            p = popcount(c.x)
            if ref_t is None:
                extra = 2 if c.thr != 0 else 1     # after reset: ones [0, T), then zeros [T, 16)
            else:
                extra = 0 if c.thr == ref_t else 1
            ref_t = c.thr
            perform = a + 1 + extra
            ops.append(Op(i, c, a, perform, x=c.x, r=therm(max(p, c.thr))))
            take = perform
            last_result = perform + 1
        elif c.op == program.READ:
            ops.append(Op(i, c, a, a + 1, x=onehot(c.wrow), rd=1))
            take = a + 1
            last_result = a + 2
        elif c.op == program.WRITE:
            ops.append(Op(i, c, a, a + 1, x=onehot(c.wrow)))
            take = a + 1
        else:                                       # NOP
            ops.append(Op(i, c, a, a + 1))
            take = a + 1
        last_taken = a
    # done: at the falling edge after the last result when the program ends in a decision; else at the
    # rising edge after the last take, whose operation ends at the falling edge after that edge (a
    # program that ends in a RESET: at the edge of the first take after its calibration)
    if cmds and cmds[-1].op in (program.READ, program.COMPUTE):
        end = ops[-1].perform + 1
    elif cmds and cmds[-1].op == program.RESET:
        end = take
    else:
        end = (take - 1 if last_taken is None else last_taken) + 1
    return ops, end


def t_stop(end):
    """Run length: `done` is launched by the falling edge after edge `end` at the latest."""
    return (end + 0.5) * TCLK + T_BRIDGE + T_TAIL


# ---------------------------------------------------------------------------------------------------------
# decks

PORTS = {**{f"x{i}": f"x{i}" for i in range(ROWS)}, **{f"r{i}": f"r{i}" for i in range(ROWS)},
         **{n: n for n in ("wr", "dc", "dr", "rd")}, **{f"t{k}": f"t{k}" for k in range(6)}}


def cosim_head(name, title, end):
    """head() of gen_decks with this generator named and the run's own length."""
    lines = head(f"{name}: {title} (generated by benches/gen_cosim.py)", "8n", end)
    out = []
    for line in lines:
        if line.startswith("* Generated by"):
            out += ["* Generated by benches/gen_cosim.py (head() from benches/gen_decks.py); do not edit.",
                    "* The case list, the schedule of each decision and the figures are described there. The",
                    "* logic runs from build/rtl/macsum_cosim.vvp (make rtl) with benches/programs/"
                    f"{name}.prog."]
            continue
        elif line.startswith(".csparam tstop"):
            line = f".csparam tstop={t_stop(end):.4e}"
        out.append(line)
    return out


def logic_lines(name):
    return [
        "* the logic: harness + ctrl + calib in d_cosim (benches/include/logic.inc), running the program",
        ".model macsum_logic d_cosim simulation=\"ivlng\" delay={logic_delay}",
        f"+ sim_args=[\"$ROOT/build/rtl/macsum_cosim.vvp\" \"+prog:$ROOT/benches/programs/{name}.prog\"]",
        ".include $ROOT/benches/include/logic.inc",
    ]


def word_let(name, prefix):
    terms = " + ".join(f"{1 << i}*(v({prefix}{i}) gt vh)" for i in range(ROWS))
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


# Simulator tolerances of the two d_cosim decks. With an XSPICE 'A' device in the deck, ngspice cuts trtol from
# 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which the decks without logic do not get; and the
# [spice] options' reltol of 1e-4 serves the offset bench's 0.03 mV searches. Here: ngspice's default reltol and
# the trtol of every other bench. Compared on decide at tt to 180 ns (first decision) against reltol 1e-4,
# trtol 1: margin 18.65 against 18.15 mV, 0.37 times the run time (docs/design-notes.md, "CI time").
TOLERANCE_LINES = ["* tolerances: reltol 1e-3, trtol 7 (see benches/gen_cosim.py)",
                   "option reltol=1e-3", "set xtrtol=7"]


def deck(name, title, cmds, wc_ic, wr_ic, final=None, t15=False, figure="errors"):
    """The deck of one bench. final = (compute weights, reference weights) expected in the cells at the
    end, or None for no cell check."""
    ops, end = schedule(cmds)
    lines = cosim_head(name, title, end)
    lines += logic_lines(name)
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
         word_let("xw", "x"), word_let("rw", "r"), "let cw = (v(wr) gt vh) + 2*(v(rd) gt vh)"]
    c += decision_lines(ops, t15)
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
    lines, ops, end = deck("column", "whole column with the logic: write, read back, compute, reset after a "
                           "write", cmds, ALL ^ W_COLUMN, REF_IC_COLUMN, final=(w_end, therm(thr_end)))
    return lines, cmds, ops, end


def decide_bench():
    cmds, _ = build(DECIDE_CASES, W_DECIDE)
    lines, ops, end = deck("decide", "S = T - 1 and T + 1 for T = 1..15 after calibration", cmds,
                           W_DECIDE, REF_IC_DECIDE, t15=True, figure="wrong")
    return lines, cmds, ops, end


BENCHES = {"column": column_bench, "decide": decide_bench}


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
