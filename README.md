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

The design is not signed off. The last CI run on record (`.ci/run` on a clean clone, commit f8d87d1,
2026-12-25) failed the locked row decide_mismatch in 3 of 40 mismatch samples. The present design mends it
with a faster sense amplifier (twice the bias current) and a longer word-line pulse (doc/design_notes.md).
Rows that name the CI run of f8d87d1 are figures of the design before that fix; rows that name working runs
are of the present design. "Extracted" means the
sense amplifier and the precharge are the netlists signoff extracted from their layouts (Magic, capacitance
only), the other leaves schematics with estimated wire loads; "schematic" means every leaf is a schematic.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| function_tt, function: whole column errors | 0 | 0 at the five corners (least margin 7.07 mV, ss_hot) | CI of f8d87d1, column bench, extracted | met |
| decide: wrong decisions, T = 1..15, S = T +- 1 | 0 | 0 at the five corners (least margin 7.04 mV, ss_hot) | CI of f8d87d1, extracted | met |
| decide_mismatch: wrong decisions, 40 samples at ss_hot | 0 | 0 (least margin 4.64 mV); the CI run of f8d87d1, before the fix: 2 to 3 wrong in 3 samples | working run (`signoff sim signoff/macsum.toml decide --corner ss_hot --samples 40`), short deck, extracted | met (working run) |
| residual_offset: offset after trim, 40 samples at ss_hot | 3 mV | 0.23 to 3.64 mV, 2 of 40 above 3 mV (extracted); 0.64 to 6.52 mV, 12 of 40 above 3 mV (schematic) | CI of f8d87d1; working run | missed, pending |
| trim_recal, trim_drift_mismatch, 40 samples at ss_hot | 3 mV | 0.33 to 3.52 mV (3 of 40 above 3 mV) and 0.83 to 5.64 mV (extracted) | CI of f8d87d1 | missed, pending |
| residual_offset_drawn: offset after trim, five corners | 3 mV | 0.55 to 1.14 mV | `signoff run signoff/sense_amp.toml`, extracted | met |
| pretrim_sigma (reported) | - | 4.38 mV in 40 samples (extracted); 6.07 mV in 40 (schematic) | CI of f8d87d1; working run | reported |
| trim_range, goal trim_cover_sigmas | 4 sigma | 22.1 mV at sf_cold: 3.63 sigma (schematic); 15.7 mV extracted | working runs | missed, pending |
| trim_reach (project row) | 0.85 | 0.65 to 0.76 | `signoff run signoff/sense_amp.toml`, extracted | missed, pending |
| trim_drift (project row) | 3 mV | 0.73 to 1.52 mV | same, extracted | met |
| bias_start, bias_alive (project rows) | 1 mV, 200 mV | 0 mV; 308 to 366 mV | working run, extracted | met |
| step: smallest step per count | 10 mV | 16.7 mV (ss_hot), 17.4 mV (sf_cold); largest 29.5 mV (fs_cold) | working runs, extracted | met |
| disturb: flipped bits | 0 | 0 at fs_cold and ff_cold (1.32 V, -20 C) | working runs | met |
| cycle at 1.0 V | 10 ns | 8.50 ns (ss_hot), 6.83 ns (sf_cold) | working runs, extracted | met |
| cycle_drawn (precharge drawn) | 10 ns | 4.14 to 7.30 ns | `signoff run signoff/precharge.toml`, precharge extracted | met on the schematic, pending |
| energy at tt | 0.5 pJ | 0.960 pJ (first cut) | CI of 4e5148c | missed, pending |
| model, yield, logic bench, reset test, flow rows | - | not built | - | pending |

Every open item, with its reason and figure, is in signoff/pending; doc/design_review.rst gives every review
case and the run that covers it; doc/design_notes.md each design failure met.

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

- signoff/macsum.toml: the project's configuration (benches, leaf cells, layout keys of the drawn leaves,
  faults, own rows); it includes signoff/macsum.limits.toml, the specification's locked rows.
  signoff/sense_amp.toml and signoff/precharge.toml: the drawn blocks' configurations (kind analog). signoff/pending:
  every open item, with its reason.
- benches/: plain ngspice decks (step, disturb, cycle, energy: typed out by benches/gen_decks.py; column and
  decide: typed out by benches/gen_cosim.py with their harness programs; bias, by hand), the command benches
  benches/offset.py and benches/decide.py (full deck at a corner, short deck for a mismatch sample), and the
  runs outside CI (benches/crossings.py, mk/crossings.mk; results in doc/crossings.md).
- layout/: the gdstk script that draws the sense amplifier and the precharge (layout/draw.py; the GDS is built,
  never committed), the kit's KLayout LVS as the project's own check (layout/klayout_lvs.py) and the own LU.b and
  wide-line spacing check (layout/kit_rules.py); doc/layout_*.png.
- doc/design_review.rst: every review case, its severity, fix, the run that covers it and its result, and each
  bench's CI time. doc/design_notes.md: each design failure met, its cause and fix. doc/sense_amp.md,
  rtl/notes.md, design/NOTES.md, design/sizing.md: block notes.
- tests/: Python tests of the measurement and layout scripts (tests/cases/ holds their inputs) and the planted
  faults (tests/faults/).
