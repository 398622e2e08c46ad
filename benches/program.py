#!/usr/bin/env python3
"""Programs for the logic harness (benches/harness/macsum_harness.sv).

Program file format
-------------------
One command a line, seven hexadecimal fields separated by blanks:

    op x thr wdata wrow expected check

    op        0 NOP, 1 WRITE, 2 READ, 3 COMPUTE (the ctrl op codes), 4 RESET, 5 CAL
    x         16-bit input vector of a COMPUTE (bit i fires row i), 0 to ffff; for a RESET and a CAL, a
              count of rising edges (below)
    thr       threshold T of a COMPUTE, 0 to f
    wdata     data of a WRITE (1 writes weight 1), 0 or 1
    wrow      row of a WRITE or READ, 0 to f
    expected  the decision a READ or COMPUTE should give, 0 or 1
    check     1: the harness compares result with expected; 0: it does not

RESET pulses rst_n low for one cycle and waits for the calibration again:
with x = 0 after the pending decisions, with x = n > 0 n rising edges after the
line before it was presented, whatever ctrl is doing (a reset during a
search). CAL raises ctrl's cal input for x >= 1 rising edges (a search
request, pulsed or held). Their other fields are 0. A line whose first
non-blank character is '#' is a comment, and blank lines are skipped; any
other line that does not hold exactly these seven fields in range is an error,
both here and in the harness. Fields are written without a 0x prefix.

API: write(cmds, path, title, by), read(path), and the helpers nop_op, write_op,
write_weights, read_op, compute_op, reset_op, cal_op. compute_op fills in
expected = popcount(x & w) > thr and leaves a sum equal to the threshold
unchecked (the specification leaves that decision undefined).

Command line: python3 benches/program.py NAME OUT writes one of the programs
in PROGRAMS (smoke, rtl, rtl_miss, rtl_cal) to OUT.
"""

import dataclasses
import random
import sys

OPS = {0: "NOP", 1: "WRITE", 2: "READ", 3: "COMPUTE", 4: "RESET", 5: "CAL"}
NOP, WRITE, READ, COMPUTE, RESET, CAL = 0, 1, 2, 3, 4, 5
_LIMITS = (("op", 5), ("x", 0xFFFF), ("thr", 15), ("wdata", 1), ("wrow", 15), ("expected", 1), ("check", 1))


class ProgramError(ValueError):
    """A program line or command that is not in the format."""


@dataclasses.dataclass(frozen=True)
class Command:
    op: int
    x: int = 0
    thr: int = 0
    wdata: int = 0
    wrow: int = 0
    expected: int = 0
    check: int = 0

    def __post_init__(self):
        for name, top in _LIMITS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ProgramError(f"{name} = {value!r} is not an integer in 0..{top:x}")
        if self.op in (RESET, CAL) and any(getattr(self, name) for name, _ in _LIMITS[2:]):
            raise ProgramError(f"a {OPS[self.op]} has every field but op and x 0")
        if self.op == CAL and self.x == 0:
            raise ProgramError("a CAL holds cal for at least one rising edge (x >= 1)")

    def line(self):
        return f"{self.op:x} {self.x:04x} {self.thr:x} {self.wdata:x} {self.wrow:x} {self.expected:x} {self.check:x}"


def popcount(value):
    return bin(value).count("1")


def nop_op():
    return Command(NOP)


def write_op(row, data):
    """Write weight `data` (0 or 1) into compute-column row `row`."""
    return Command(WRITE, wdata=int(data), wrow=row)


def write_weights(weights):
    """Sixteen WRITEs that store the 16-bit weight word (bit i in row i)."""
    _word(weights, "weights")
    return [write_op(row, (weights >> row) & 1) for row in range(16)]


def read_op(row, weights=None):
    """Read row `row`; with the weight word given, expect its bit and check it."""
    if weights is None:
        return Command(READ, wrow=row)
    _word(weights, "weights")
    return Command(READ, wrow=row, expected=(weights >> row) & 1, check=1)


def compute_op(x, thr, weights, check=True):
    """COMPUTE of input x against threshold thr with the stored weight word.

    expected = popcount(x & weights) > thr; a sum equal to thr is left
    unchecked, as is every decision when check is False."""
    _word(x, "x")
    _word(weights, "weights")
    s = popcount(x & weights)
    return Command(COMPUTE, x=x, thr=thr, expected=int(s > thr), check=int(bool(check) and s != thr))


def reset_op(at=0):
    """RESET: after the pending decisions (at = 0), or `at` rising edges after the line before was presented."""
    return Command(RESET, x=at)


def cal_op(edges=1):
    """CAL: a search request, cal high for `edges` rising edges."""
    return Command(CAL, x=edges)


def _word(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 0xFFFF:
        raise ProgramError(f"{name} = {value!r} is not a 16-bit word")


def parse_line(text, where="line"):
    """The Command of one program line, None for a comment or blank line."""
    body = text.strip()
    if not body or body.startswith("#"):
        return None
    fields = body.split()
    if len(fields) != 7:
        raise ProgramError(f"{where}: {len(fields)} fields, not 7: {body!r}")
    try:
        values = [int(field, 16) for field in fields]
    except ValueError:
        raise ProgramError(f"{where}: a field is not hexadecimal: {body!r}") from None
    if any(field.lower().startswith(("0x", "-", "+")) or "_" in field for field in fields):
        raise ProgramError(f"{where}: write fields as plain hexadecimal digits: {body!r}")
    try:
        return Command(*values)
    except ProgramError as error:
        raise ProgramError(f"{where}: {error}") from None


def read(path):
    """The commands of a program file. A missing file raises OSError, a garbled line ProgramError."""
    with open(path, encoding="ascii") as handle:
        lines = handle.read().split("\n")
    commands = [parse_line(text, f"{path}:{number}") for number, text in enumerate(lines, 1)]
    return [command for command in commands if command is not None]


def write(cmds, path, title=None, by="benches/program.py"):
    """Write the commands to path, with a first line that says the file is generated, and by what."""
    cmds = list(cmds)
    for command in cmds:
        if not isinstance(command, Command):
            raise ProgramError(f"{command!r} is not a Command")
    head = [f"# generated by {by}" + (f": {title}" if title else ""),
            "# op x thr wdata wrow expected check (hexadecimal; op 0 NOP 1 WRITE 2 READ 3 COMPUTE 4 RESET 5 CAL)"]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(head + [command.line() for command in cmds]) + "\n")
    return len(cmds)


# ---- the programs named on the command line

def x_with_sum(rng, weights, s, extra_zeros=None):
    """An input word whose popcount(x & weights) is s, with some rows of weight 0 fired too."""
    ones = [row for row in range(16) if (weights >> row) & 1]
    zeros = [row for row in range(16) if not (weights >> row) & 1]
    if not 0 <= s <= len(ones):
        raise ProgramError(f"no input gives a sum of {s} with weights {weights:04x}")
    count = rng.randint(0, len(zeros)) if extra_zeros is None else min(extra_zeros, len(zeros))
    rows = rng.sample(ones, s) + rng.sample(zeros, count)
    return sum(1 << row for row in rows)


def smoke_program():
    """For benches/logic_smoke.sp, whose stand-in for DEC is trim[5] AND trim[4]: after the
    search (code 47 = 101111) every decision is 0."""
    cmds = [write_op(3, 1), read_op(3), compute_op(0x00FF, 3, 0x0F0F, check=False),
            nop_op(), compute_op(0xFF00, 3, 0x0F0F, check=False), reset_op(),
            compute_op(0x0003, 1, 0x0003, check=False), read_op(0)]
    # every READ and COMPUTE: expected 0, checked
    return [dataclasses.replace(c, expected=0, check=1) if c.op in (READ, COMPUTE) else c for c in cmds]


def rtl_program(seed=1):
    """The self-checking logic test (rtl/tests/tb_macsum.sv with its behavioural column)."""
    rng = random.Random(seed)
    cmds = []
    for weights in (0x0F0F, 0xFFFF, 0xA5C3, 0x0000, rng.getrandbits(16)):
        cmds += write_weights(weights)
        cmds += [read_op(row, weights) for row in range(16)]
        n = popcount(weights)
        # the first threshold after power-up or reset is not 0, so stale ones above it must be cleared
        order = [5] + list(range(0, 16)) + list(range(15, -1, -1)) + [rng.randrange(16) for _ in range(12)]
        for thr in order:
            for s in (thr - 1, thr + 1, thr):
                if 0 <= s <= n:
                    cmds.append(compute_op(x_with_sum(rng, weights, s), thr, weights))
        for thr in (n - 1, n + 1):   # every row fired, those of weight 0 too
            if 0 <= thr <= 15:
                cmds.append(compute_op(0xFFFF, thr, weights))
        cmds += [compute_op(0x00FF, 3, weights), compute_op(0xFF00, 3, weights)]   # back to back
        # write then read of the opposite value, last write then reset and calibration
        row = rng.randrange(16)
        bit = (weights >> row) & 1
        flipped = weights ^ (1 << row)
        cmds += [write_op(row, 1 - bit), read_op(row, flipped), write_op(row, bit), read_op(row, weights)]
        # a high threshold in the reference, then writes with the last one as the last command
        # before a reset, read back after the calibration (a harness that pulled rst_n once the
        # decisions were compared dropped that write), then the next threshold is lower and not 0
        cmds += [compute_op(0xFFFF, 15, weights, check=n != 15), write_op(row, bit), write_op(row, bit),
                 write_op(row, 1 - bit), reset_op(), read_op(row, flipped), write_op(row, bit)]
        for s in (1, 3):
            if s <= n:
                cmds.append(compute_op(x_with_sum(rng, weights, s), 2, weights))
        cmds.append(compute_op(x_with_sum(rng, weights, min(n, 1)), 0, weights))
    return cmds


def rtl_miss_program():
    """Three checked decisions whose expected bit is deliberately wrong: the harness must count 3."""
    weights = 0x0F0F
    good = write_weights(weights) + [read_op(5, weights), compute_op(0x00FF, 3, weights), compute_op(0x00FF, 5, weights)]
    wrong = [read_op(0, weights), compute_op(0x00FF, 3, weights), compute_op(0x00FF, 5, weights)]
    wrong = [dataclasses.replace(c, expected=1 - c.expected) for c in wrong]
    return good + wrong + [read_op(1, weights)]


def rtl_cal_program():
    """Search requests around commands, for rtl/tests/tb_macsum.sv: 10 CALs, of which 2 come while a first
    COMPUTE after reset writes the reference (the search waits for it), one is held through its search,
    one is cut by a reset during its search, and the last ends the program."""
    w = 0x0F0F
    rng = random.Random(3)

    def comp(s, thr, extra_zeros=None):
        return compute_op(x_with_sum(rng, w, s, extra_zeros), thr, w)

    cmds = write_weights(w)
    cmds += [comp(4, 5), cal_op(), comp(6, 5)]                       # during the reference writes: waits
    cmds += [comp(4, 5), cal_op(), comp(6, 5, 8)]                    # while a COMPUTE is in flight
    cmds += [read_op(3, w), cal_op(), read_op(12, w)]                # while a READ is in flight
    cmds += [comp(6, 7), cal_op(), compute_op(0xFFFF, 7, w)]         # during one reference write
    cmds += [write_op(12, 1), cal_op(), read_op(12, w | 1 << 12), write_op(12, 0), read_op(12, w)]
    cmds += [cal_op(14), comp(8, 7), comp(6, 7)]                     # held through its search
    cmds += [cal_op(), reset_op(at=6)]                               # reset during the search
    cmds += [comp(2, 3), cal_op(), comp(4, 3)]                       # first COMPUTE after reset: waits
    cmds += [read_op(0, w), reset_op(), cal_op(), comp(1, 0), comp(0, 1), cal_op()]
    return cmds


PROGRAMS = {"smoke": smoke_program, "rtl": rtl_program, "rtl_miss": rtl_miss_program, "rtl_cal": rtl_cal_program}


def main(argv):
    if len(argv) != 3 or argv[1] not in PROGRAMS:
        print(f"usage: {argv[0]} {{{'|'.join(PROGRAMS)}}} OUT", file=sys.stderr)
        return 2
    count = write(PROGRAMS[argv[1]](), argv[2], title=f"program {argv[1]}")
    print(f"{argv[2]}: {count} commands")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
