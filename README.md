# macsum-latch

An analog memory IP on IHP SG13G2: a 16-cell binary compute-in-memory column whose latch sense amplifier
decides whether the sum of input AND weight, read as a bitline discharge, exceeds a threshold set by a
reference column of identical cells. Cells are sized for current matching; the sense amplifier's offset is
nulled at every start-up by a 6-bit successive-approximation trim that the logic runs. The aim is no wrong
decision at one count from the threshold, for thresholds 1 to 15, from 1.0 to 1.32 V and -20 to 85 C, over
corners and mismatch.

State: every block as transistors; the sense amplifier (a first stage at a fixed current from a constant-gm
bias, a switched trim) drawn with its trim array, and the precharge drawn; the logic in the loop through
ngspice's d_cosim, with recalibration on request and every 2^CAL_EVERY cycles; a real-number model of the
column (model/) with its agreement and yield benches; the logic's own self-checking bench, reset test and
stock OpenROAD flow; a datasheet (doc/datasheet.md). signoff/pending lists every open item.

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

The design is not signed off: `signoff run` ends SIGNOFF OPEN on signoff/macsum.toml and
signoff/precharge.toml (every failing item stands in signoff/pending) and SIGNOFF PASS on
signoff/sense_amp.toml. The figures below are from one CI run: `.ci/run` on a clean clone of commit 4629b3f,
2026-12-25, 8 cores, 93 minutes in all. "Extracted" means the sense amplifier and the precharge are the
netlists signoff extracted from their layouts (Magic, capacitance only), the other leaves schematics with
estimated wire loads. "Model" means the real-number model (model/macsum_model.sv) with parameters from that
run's block simulations. doc/datasheet.md has every row at every corner from the same run.

| Row | Limit | Figure | Bench, views | Status |
|---|---|---|---|---|
| function_tt, function: whole column errors | 0 | 0 at the five corners (least margin 10.95 mV, ss_hot) | column, extracted | met |
| decide: wrong decisions, T = 1..15, S = T +- 1 | 0 | 0 at the five corners (least margin 10.91 mV, ss_hot) | decide full deck, extracted | met |
| decide_mismatch: wrong decisions, 40 samples at ss_hot | 0 | 0 in every sample (least margin 4.81 mV, trim codes 14 to 44) | decide short deck, extracted | met |
| residual_offset: offset after trim, 40 samples at ss_hot | 3 mV | 0.56 to 4.31 mV, 7 of 40 above 3 mV | offset, extracted | missed, pending |
| pretrim_sigma (reported) | - | 5.06 mV in 40 samples at ss_hot | offset, extracted | reported |
| trim_recal, trim_drift_mismatch, 40 samples at ss_hot | 3 mV | 0.56 to 4.56 mV (7 above 3 mV); 0.44 to 7.56 mV (24 above) | offset, extracted | missed, pending |
| residual_offset_drawn: offset after trim, five corners | 3 mV | 0.69 to 1.44 mV | signoff/sense_amp.toml, offset, extracted | met |
| trim_range (stretch), goal trim_cover_sigmas | 4 sigma | least reach 17.5 mV at sf_cold: 3.46 sigma | offset, extracted | goal missed, pending |
| trim_reach (project row) | 0.85 | 0.558 (sf_cold) to 0.772 (ff_cold) | offset, extracted | missed, pending |
| trim_drift (project row) | 3 mV | 0.94 to 2.19 mV | offset, extracted | met |
| bias_start, bias_alive (project rows) | 1 mV, 200 mV | 0 mV; 350 to 401 mV | bias, extracted | met |
| step: smallest step per count | 10 mV | 16.96 mV (ss_hot) to 25.95 mV; largest step 30.56 mV (P = 16) and 31.80 mV (P = S) at ff_cold | step, extracted sense amplifier and precharge | met |
| disturb: flipped bits | 0 | 0 at the five corners | disturb, extracted sense amplifier and precharge | met |
| cycle at 1.0 V | 10 ns | 5.13 to 8.65 ns (ss_hot) | cycle, extracted | met |
| cycle_drawn (precharge drawn) | 10 ns | 5.13 to 8.65 ns | signoff/precharge.toml, precharge extracted | met on the schematic, pending |
| energy at tt, worst pattern | 0.5 pJ | 1.091 pJ (word lines 426, timing 322, sense amplifier 239, precharge 103 fJ); 0.852 pJ averaged over random weights, inputs and thresholds | energy, extracted | missed after three attempts, pending |
| model_agreement: bitline at sense time, model against transistors, counts 0..16 | 3 mV | 6.75 mV at count 16 (1.3 mV at count 0, 3.5 mV at count 8) | model, model against extracted | missed after three attempts, pending |
| yield (stretch): model over 10,000 samples at ss_hot | 99.9 % | 99.93 %: 7 of 10,000 samples decide wrong (26 decisions, least margin -1.74 mV); sigmas from block simulations: cell current 3.91 %, offset before trim 5.40 mV (8 samples), its common-mode move 1.97 mV | yield, model | met (stretch), on a model that misses model_agreement |
| logic_bench, logic_reset | 0, 0 | 0 failures (7 runs of tb_logic), 0 unknown outputs (4 runs of tb_reset) | logic (Icarus) | met |
| flow_slack_slow, flow_slack_fast, flow_route | 0 ns, 0 ns, 0 | 0.264 ns (hold; setup 3.19 ns), 0.110 ns (hold; setup 4.30 ns), 0 violations | flow (OpenROAD, sg13g2_stdcell) | met |

The sense amplifier decides 5 mV beyond its trimmed offset in 1.98 ns (count 0) and 2.21 ns (count 15) at
ss_hot (offset bench, extracted, same run), against the plan's 1.5 ns. The kit's Liberty stops at 1.08 V: the
flow's setup slack at the slow Liberty is 3.19 ns against the half period the plan asks for (5 ns), and an
estimate at 1.0 V keeps 1.74 to 2.41 ns (doc/flow.md, `make flow-vdd`). Planted faults, each caught in that
run: a shorted access device (spec:disturb), a long access device (spec:step), an inverted last SAR step
(spec:logic_bench) and a layout slip in the precharge (drc).

Every open item, with its reason and figure, is in signoff/pending; doc/design_review.rst gives every review
case and the run that covers it; doc/design_notes.md each design failure met.

## Set-up and use

The project needs `signoff` (the sign-off command; it is installed on this machine and is not part of the
repository), ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, KLayout, Python 3 and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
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
- model/: the column's real-number model (model/macsum_model.sv) and its testbenches; benches/model.py (model
  against transistors), benches/model_yield.py (yield over 10,000 model samples), benches/model_records.py
  (`make model-linearity`, `make model-calibration`; results in doc/model.md).
- rtl/tests/tb_logic.sv and rtl/tests/tb_reset.sv: the logic's self-checking bench and reset test around the
  model (benches/logic.py, `make logic-bench`). flow/: the logic's stock OpenROAD flow (flow/run.py, `make flow`;
  doc/flow.md).
- layout/: the gdstk script that draws the sense amplifier and the precharge (layout/draw.py; the GDS is built,
  never committed), the kit's KLayout LVS as the project's own check (layout/klayout_lvs.py) and the own LU.b and
  wide-line spacing check (layout/kit_rules.py); doc/layout_*.png.
- doc/design_review.rst: every review case, its severity, fix, the run that covers it and its result, and each
  bench's CI time. doc/design_notes.md: each design failure met, its cause and fix. doc/sense_amp.md,
  rtl/notes.md, design/NOTES.md, design/sizing.md: block notes.
- tests/: Python tests of the measurement and layout scripts (tests/cases/ holds their inputs) and the planted
  faults (tests/faults/).
