# macsum-latch

An analog memory IP on IHP SG13G2: a 16-cell binary compute-in-memory column whose latch sense amplifier
decides whether the sum of input AND weight, read as a bitline discharge, exceeds a threshold set by a
reference column of identical cells. Cells are sized for current matching; the sense amplifier's offset is
nulled at every start-up by a 6-bit successive-approximation trim that the logic runs. The aim is no wrong
decision at one count from the threshold, for thresholds 1 to 15, from 1.0 to 1.32 V and -20 to 85 C, over
corners and mismatch.

State: every block as transistors; the sense amplifier redesigned (a first stage at a fixed current from a
constant-gm bias, a switched trim) and drawn with its trim array, the precharge drawn; the logic in the loop
through ngspice's d_cosim, with recalibration on request and every 2^CAL_EVERY cycles. Not built yet: the
model, yield, the logic's own bench and flow, and the datasheet (signoff/pending lists every open item).

## Block diagram

```
  op x[15:0] thr[3:0] wdata wrow rst_n                       clk (bench, through a kit buffer)
   |    |      |       |     |    |                             |
 +-v----v------v-------v-----v----v------+  X[15:0]   +---------v---------+
 | rtl/ctrl.sv + rtl/calib.sv            |----------->| cells/timing.sp   |-- PRE_B, WLEN, SAE, WE
 |  popcount P, reference rows           |  R[15:0]   | replica pulse,    |
 |  therm(max(P,T)), reference rewrite,  |  WR DC DR  | dummy row, SAE    |
 |  write/read sequencing, SAR trim      |  RD T[5:0] | latch             |
 |  after reset, on cal, periodically;   |            |                   |
 |  outputs launched on CLK fall         |            +-------------------+
 +-------------------^-------------------+
                     | DEC (sampled at the next CLK rise)
 compute column (16 rows)                    reference column (16 rows)
 wl_driver -> WLC[i] -> bitcell              wl_driver -> WLR[i] -> bitcell      (WLEN gates every row)
 BL_C / BLB_C: precharge, write_driver       BL_R / BLB_R: precharge, write_driver
      |  BLB_C -> INP                             | BLB_R -> INR
      |  BL_C  -> INB                             |
      +-------------> cells/sense_amp.sp: INN = RD ? INB : INR; latch on a current-source tail
                      (constant-gm bias); switched trim T[5:0] on the integration nodes;
                      NAND output latch -> DEC
```

Leaves (one hand-written subcircuit a file, each size's reason beside the device): cells/bitcell.sp,
wl_driver.sp, precharge.sp, write_driver.sp, sense_amp.sp, timing.sp. column/column.sp (typed out by
column/gen_column.py) joins them with the kit's wire-load capacitors and estimated coupling capacitors. The
logic is synthesisable SystemVerilog in rtl/. Sizing tables come from design/ (gm/ID and delay sweeps of the
kit's devices, `make design-tables`).

## Results

The table is the one `signoff run signoff/macsum.toml` printed (build/signoff/macsum/spec/table.md) in the
clean-clone CI run of `.ci/run` on 2026-12-25 (commit 4e5148c, 31 min wall on 8 cores, SIGNOFF OPEN, exit 0).
Every figure is from the schematic: kit devices with junction areas, estimated wire loads and coupling
capacitors, the logic in d_cosim; nothing is extracted, and rows that the specification sets on an extracted
netlist are held to the schematic until the layouts exist (signoff/pending: extracted_rows). "Where" names the
corner (and mismatch sample) of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole column: wrong read bits, wrong decisions and flipped cells, typical (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole column: wrong read bits, wrong decisions and flipped cells, every corner (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions at sums of threshold +-1, thresholds 1 to 15 (transistors, extracted sense amplifier) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions after calibration in each of 40 mismatch samples of the whole column, ss 1.0 V 85 C (transistors) | at most 0 | 0 |  | ss_hot sample 1 | 0 | 0 | met on the schematic |
| Sense-amplifier offset after trim, worst over the input common-mode range, each of 40 samples (extracted) | at most 3 | 5.6719 | mV | ss_hot sample 7 | 0.4219 | 5.6719 | missed on the schematic |
| Sense-amplifier offset sigma before trim (reported) | no limit | 4.5444 | mV | ss_hot, sigma of 40 samples | 4.5444 | 4.5444 | measured on the schematic (stretch) |
| Least reach of the trim code from mid code, input-referred (bound by the goal trim_cover_sigmas) | no limit | 23.031 | mV | tt | 14.094 | 27.5 | measured on the schematic (stretch) |
| Smallest bitline step per count over counts 0 to 16 (schematic) | at least 10 | 14.835 | mV | ss_hot | 14.835 | 23.044 | met on the schematic |
| Stored bits flipped during compute cycles at counts 0 and 16, and with one opposite weight among 16 fired rows (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Full compute cycle at 1.0 V (extracted) | at most 10 | 7.2947 | ns | ss_hot vdd=1.0 | 4.1277 | 7.2947 | met on the schematic |
| Energy per column operation, most over the bench's patterns, 1.2 V 27 C typical (transistors) | at most 0.5 | 0.96024 | pJ | tt | 0.96024 | 0.96024 | missed on the schematic |
| Model against transistors: bitline voltage at sense time, worst over counts 0 to 16 | at most 3 |  | mV |  |  |  | not measured |
| Model-predicted column yield at 1.0 V from 10,000 samples | at least 99.9 |  | % |  |  |  | not measured (stretch) |
| Self-checking bench of the calibration and control logic around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack, slow Liberty, 5% derate, routed | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack, fast Liberty, 5% derate, routed | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Sense-amplifier residual with the trim code found at the corner, after moving to the other temperature end and the other supply end, counts 0 and 15 (schematic) | at most 3 | 1.0781 | mV | ff_cold | 0.2656 | 1.0781 | met on the schematic |
| As trim_drift, each of 40 mismatch samples, ss 1.0 V 85 C (schematic) | at most 3 | 13.078 | mV | ss_hot sample 9 | 1.3281 | 13.078 | missed on the schematic |
| Trim range at the count-16 common mode over the range at count 0 (schematic) | at least 0.85 | 0.3511 |  | sf_cold | 0.3511 | 0.7669 | missed on the schematic |

Beside the table, the same run printed: goal trim_cover_sigmas 5.07 by signoff, which takes the trim range at
tt; at the least range over the corners (14.09 mV at sf_cold) the trim covers 3.10 pre-trim sigma against 4
(`make trim-cover`, benches/trim_cover.py), not met and pending. The planted fault short_access (the bitcell's access
devices typed 0.3 um long instead of 3 um, tests/faults/) was caught: the disturb row failed on its copy. Every open item, with its reason, is in
signoff/pending; docs/review.md gives the design review's findings and each bench's CI time.

## Set-up and use

The project needs `signoff` (the sign-off command; it is installed on this machine and is not part of the
repository), ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3 and the IHP SG13G2 kit under
$PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failing item stands in signoff/pending.

```
make main   # the main job: the column bench at typical (logic in d_cosim), the step bench at typical and
            # the plot of bitline voltage at sense time against count (doc/step_tt.png)
make test   # everything CI runs (.ci/run calls it): Python packages, every generated file rebuilt and
            # compared, the logic built and tested, the Python tests, the layouts drawn and checked
            # (the kit's KLayout LVS and DRC, the own LU.b and wide-line spacing check), `signoff run`
            # on each configuration in signoff/, and the open items of signoff/pending
```

Other targets are listed at the top of the Makefile.

## Calibration: what the host does

The logic searches the sense amplifier's trim code after every reset of ctrl, when you raise `cal`, and by
itself every 2^CAL_EVERY cycles (parameter of macsum_ctrl, default 13). A search waits for the operation in
flight, keeps the old code until it ends, raises `busy` meanwhile, and takes 12 cycles. Raise `cal` after a
clock stop, after a reset of your system that did not reset ctrl, and after a change of the supply, before the
next compute or read that counts. CAL_EVERY = 13 comes from 1 MHz as the slowest clock and 1 K/ms as the
fastest change of the die's temperature: 8207 cycles at 1 MHz are 8.2 ms, in which the die moves at most 8.2 K,
inside the 10 K that the recalibration row (trim_recal) bounds. Below 1 MHz, or faster than 1 K/ms, raise `cal`
yourself at least every 10 ms divided by your rate in K/ms. rtl/notes.md has the whole contract.

## Where things are

- signoff/macsum.toml: the project's configuration (benches, leaf cells, faults, own rows); it includes
  signoff/macsum.limits.toml, the specification's locked rows. signoff/pending: every open item, with its
  reason.
- benches/: plain ngspice decks (step, disturb, cycle, energy: typed out by benches/gen_decks.py; column and
  decide: typed out by benches/gen_cosim.py with their harness programs), the offset command bench
  (benches/offset.py), the trim-cover figure (benches/trim_cover.py, run on signoff's values.csv) and the plot
  script.
- doc/design_notes.md: each design failure met, its cause and fix. docs/review.md: the design review's
  findings, the run that shows each, and each bench's CI time. doc/design_review.rst: review cases that held.
  doc/sense_amp.md, rtl/notes.md, design/NOTES.md, design/sizing.md: block notes.
- tests/: Python tests of the measurement scripts (tests/cases/ holds their inputs) and the planted fault
  (tests/faults/).
