# Logic and d_cosim bridge: design notes

## Recalibration: the cal contract
calib searches the trim code after every reset, when you raise `cal`, and every 2^CAL_EVERY cycles.

- `cal` is a request, synchronous to `clk` like the commands. A rising edge seen at a rising clock edge is
  one request: a pulse of one cycle is enough, and a level you hold gives one search, however long you
  hold it. A `cal` already high when reset ends counts as seen.
- `busy` rises at the edge after ctrl sees the request (a command taken at that same edge still runs)
  and stays high until the search ends. Present commands only while `busy` is 0, as always; none is lost.
- The search starts at the first edge where no command is in flight or held: a COMPUTE that needs the
  reference rewritten gets its writes and its own cycle first. It starts at most 3 edges after the
  request and ends 12 edges after it starts; the next command is taken the edge after. A request that
  comes during a search gets another search right after it. Latencies of commands do not change.
- The code in use stays on `trim` until the search ends, apart from the search's own trial codes (no
  command runs then), and the new code replaces it at once. `cal_done` stays 1 through these searches.
- The periodic search comes 2^CAL_EVERY rising edges after the last search ended (any search restarts the
  count), so the code in use is never older than 2^CAL_EVERY + 15 cycles while the clock runs.

Raise `cal` after each of these, before the next COMPUTE or READ that counts:
- a clock stop (the cycle count that bounds the drift stops with it; the die does not stop cooling),
- a reset of your system that did not reset ctrl (ctrl's own reset starts a search by itself),
- a change of the supply (the periodic search bounds temperature, not a supply step).

CAL_EVERY. Default 13: a search every 8192 cycles. The specification asks for a cycle of at most 10 ns
(100 MHz) and sets no slowest clock; this logic takes 1 MHz as the slowest clock that it serves without
your help, and 1 K/ms as the fastest that the die temperature moves. At 1 MHz, 8192 + 15 cycles are
8.2 ms, in which the die moves at most 8.2 K: less than the 10 K that the drift rows bound (offset bench,
trim_drift: -10 K and +5 % supply at ss_hot with the code kept). At 100 MHz the searches hold about 13
of every 8207 cycles (0.16 %). Below 1 MHz, or faster than 1 K/ms, raise `cal` yourself at least every
10 ms divided by your rate in K/ms. CAL_EVERY is a parameter of macsum_ctrl (4 to 30); the column bench's
logic is built with 5 (a search every 32 cycles) so that one periodic search falls inside its run.

What was run (recalibration): `make rtl rtl-test rtl-synth` and `python3 -m pytest tests/test_program.py
tests/test_gen_cosim.py tests/test_decide.py`; rtl-synth is yosys's generic synthesis (576 cells, from 476
before recalibration). Each of these changes to a copy of the RTL failed rtl-test (12 tried, each once):
a search that starts while a COMPUTE's reference writes are pending; busy without the waiting request;
busy without the search; cal taken as a level; a request not cleared at the search's start; the timer one
edge short; the code built in place (the held code changes during a search); a cal at the start edge
dropped; a cal during a search dropped; cal_done falling during a search; trial codes on trim while a
request waits. The timer counting while a request waits gives the same behaviour and passes.
Bench runs (`signoff sim signoff/macsum.toml ... --samples 0`, two at a time, precharge extracted from
its layout of the day, the other leaves schematic): column (CAL_EVERY = 5: the power-up search, one on
cal, one periodic, one after a reset; 120.8 cycles) at the five corners with the first cut's sense
amplifier: errors 0, schedule_misses 0, least margin 12.96 (ss_hot) to 19.92 mV (ff_cold), 352 to 419 s
a run; again at tt and ss_hot with the sense amplifier under redesign: errors 0, 13.49 and 10.57 mV,
438 and 400 s. decide with benches/decide.py and the redesign: full deck at tt 0 wrong, 15.88 mV, 286 s;
at ss_hot 0 wrong, 12.25 mV, 260 s; short deck, mismatch samples 1 and 2 at ss_hot: 0 wrong, codes 19
and 40, 8.09 and 8.27 mV, 141 and 151 s (the full deck at 72.8 cycles, the short one at 44.8).

What was run (the first cut): `make rtl rtl-test rtl-synth logic-smoke` (via a Makefile that only
includes mk/rtl.mk) and `python3 -m pytest tests/test_program.py`. `logic-smoke` ran standalone at
tt, 1.2 V, 27 C; benches/logic_smoke.sp also ran once through `signoff sim` at ss_hot (1.0 V, 85 C)
from a throwaway configuration, with the same figures (trim 47, 0 errors). The OpenROAD flow was
not run; rtl-synth is yosys's generic synthesis (476 cells; about 490 kit cells when mapped to the
typical Liberty with dfflibmap and abc by hand, 100 of them flip-flops).

## Failures met, with cause and fix

1. X outputs for the first half cycle. The harness set rst_n = 0 at time 0, in the same time step
   as the flip-flops' first wait, so the asynchronous reset saw no edge and ctrl's outputs stayed x
   until the first rising edge. Fix: the harness starts rst_n at 1 and pulls it low 1 ps later.
2. A 55-bit output port came out scrambled in ngspice. The Icarus shim (ivlng) holds a port's value
   in 32 bits. Fix: macsum_cosim has one input vector and three output vectors of at most 32 bits,
   in declaration order (ivlng keeps that order; the reordering is a Verilator issue).
3. ngspice stopped on the model card: a plusarg `+prog=PATH` in sim_args was read as a parameter
   assignment ("Undefined parameter"). Fix: the harness also takes `+prog:PATH`. ngspice also lowers
   the case of the whole string, so a program path must be in lower case (the harness says
   "cannot open program file" otherwise, which voids the run).
4. `$isunknown` on a 55-bit concatenation reported unknown where every bit was known (Icarus 13).
   Fix: the test checks each vector alone.
5. The test program missed a planted fault (after reset, the write of zeros above T left out): its
   first threshold after power-up and after each reset was 0, which takes the other path. Fix: the
   program starts at T = 5 and, before each reset, leaves T = 15 in the reference, then uses T = 2.
   The miss program first had a deliberate miss on a tie (S = T, unchecked); it now uses T = 5.

6. Searches hold busy, and the harness found the edge where ctrl issued a READ or COMPUTE as the edge
   before busy fell: a periodic search that started right after a take moved that edge by 12 and the
   harness compared the wrong cycle. Fix: the harness works the issue edge out from ctrl's documented
   latencies (it tracks the reference's threshold itself), so a search that delayed an issue is a
   wrong decision.
7. A program that ended in a CAL was done before its search began (the harness took the edge after the
   CAL, where busy is still 0, as the end). Fix: the harness ends, and a RESET waits, at least two edges
   after a CAL, so the search's busy is seen first.
8. The test program held cal for 20 edges; the CAL two lines later came while cal was still high and
   made no rising edge, so its search never came. Fix: the program holds cal for 14 edges (through its
   search); a CAL while cal is high only extends it (benches/harness/macsum_harness.sv says so).

## Faults the Icarus test catches (each tried once on a copy of the RTL)
Outputs launched on the rising edge; result sampled one edge early; SAR bit kept on dec = 1; SAR
step of one cycle; no zero write after reset; max(P, T) left out of row_r; wrong data when T falls;
held COMPUTE not fired; READ of the wrong row; one synchroniser stage; row_x not reset (unknown
outputs); busy low during reference writes. A latch in the RTL fails rtl-synth.

## Logic bench and reset test (signoff bench `logic`)
benches/logic.py builds ctrl and calib with the column model (model/macsum_model.sv) under two Icarus
benches, with CAL_EVERY = 5 and 13 (ctrl's default), and prints logic.failures and logic.unknown_outputs
(`make logic-bench` runs it alone, in build/rtl/logic; about 17 s).

- rtl/tests/tb_logic.sv, seven runs (seeds 1 to 6 at CAL_EVERY = 5, seed 7 at 13): random and directed
  writes, reads, computes at every threshold, reference rewrites, cal requests (pulsed, held, during a
  search), periodic searches, and resets in the middle of a write, a compute or read, a reference write
  and a search. A scoreboard checks every result against the weights written, what ctrl launches for
  each command, the protocol rules of tb_macsum.sv, the search schedule, and the trim after each search
  against the model's offset.
- rtl/tests/tb_reset.sv, four runs of 4000 cycles (seeds 1 to 3 at CAL_EVERY = 5, seed 4 at 13): random
  resets at any phase, unknown values on every input the interface leaves free; every ctrl and calib
  output must be known at every clock edge.

The model's parameters are stimuli here (tests/cases/logic_model.params, typed in, about 18 mV a count),
and so is the offset: 2.3, 17.4, -17.2, 18.5, -18.5, -6.1 and 9.1 mV at the start of the seven runs
(with sa_lsb_mv = 0.55: inside, the code-0 end, the code-63 end, beyond each end), then moved by the
bench at every search.

Each run of tb_logic also fails when a kind of stimulus did not occur: a reset cutting a write, a
compute or read, a reference write or a search; a compute at each threshold; a first compute after reset
at threshold 0 and at another; a periodic search; a search on cal that waited for a command in flight.

What was run: `python3 benches/logic.py` and `signoff sim signoff/macsum.toml logic --corner tt` (failures
0, unknown_outputs 0; 5906 commands, 3812 results checked, 512 searches of which 209 periodic, 142 resets
in tb_logic; 250 resets in tb_reset; 17 s), with the model of commit 6128da6 on the model branch (an
earlier cut of this bench also ran 0 and 0 with the model of 4a0807f); tb_logic alone at CAL_EVERY = 5
with seeds 7 to 10 as well (0 failures), and with the no-row bitline levels dv0 at 0.83 and -0.41 mV
(seeds 1 and 2, 0 failures); the fault sar_lsb_inverted through `signoff run ... --only faults` on a
configuration with that fault alone (caught: failures 486).

Each of these changes to a copy of ctrl or calib failed tb_logic (CAL_EVERY = 5, seeds 1 and 2, each tried
once, with the model of 4a0807f; the three on the SAR and the code, the timer and cal as a level again
with that of 6128da6): SAR bit 0 kept on dec = 1; every SAR bit kept on dec = 1; popcount over 15 rows;
max(P, T) left out of row_r; rows [T + 1, ref_t) cleared when T falls; ones written when T falls; no zero
write after reset; outputs launched on the rising edge; trim launched on the rising edge; result sampled
one edge early; held COMPUTE not fired; READ of the next row; one synchroniser stage; busy low during
reference writes; a search started while a COMPUTE waits; the timer one edge short; cal taken as a level;
the search's register on trim outside a search; the reference span one row long. And each of these failed
tb_reset: row_x, result or the synchroniser left out of reset; calib's k or cal_q left out of reset. Not
caught, and not an unknown output: tick or want left out of reset (neither reaches an output before it is
known).

Failures met, with cause and fix:
1. vvp crashed at start-up (Icarus 13): a queue declared inside an automatic function. Fix: fixed arrays
   with a count; queues of structs (not supported) are held in packed form.
2. A write counted as dropped by the scoreboard was stored by the model: a planned reset fell on the very
   rising edge that performs the write, and the order of the two in the same time step decided it. Fix:
   planned resets fall 0.3 ns off the clock edges.
3. A search ended one code below the expected one with the offset drifted to a whole number of trim
   steps: the model's offset sits exactly on a code boundary and rounding decides. Fix: the drift keeps
   the offset at least 0.05 step off a boundary.
