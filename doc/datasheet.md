# macsum-latch datasheet

A 16-cell binary compute-in-memory column on IHP SG13G2 (sg13_lv devices, one supply of 1.0 to 1.32 V, -20 to
85 C). You store 16 weights w[i]; each operation fires the rows whose input x[i] is 1, and a latch sense
amplifier tells you whether S = sum(x[i] AND w[i]) exceeds your threshold T (DEC = 1 when S > T). A reference
column of identical cells, programmed with T ones, sets the threshold. At every start-up, on your request and
every 2^CAL_EVERY cycles, the logic searches a 6-bit trim code that nulls the sense amplifier's offset.

S = T is undefined; S = T - 1 and S = T + 1 are decided right for T = 1 to 15. Which figures hold, at which
corner, is in "Results" below; what is not met is listed under "Not met".

## Ports

The IP is the column (column/column.sp, transistors) with its logic (rtl/ctrl.sv and rtl/calib.sv,
synthesisable SystemVerilog, top macsum_ctrl). You drive the logic; the logic drives the column.

| port | dir | what |
|---|---|---|
| clk | in | clock, 50 % duty; the column's timing block runs from the same clock (through a kit buffer) |
| rst_n | in | reset, active low, asynchronous assert; released through a two-flop synchroniser |
| op[1:0] | in | 0 NOP, 1 WRITE, 2 READ, 3 COMPUTE; taken at a rising edge while busy = 0 |
| x[15:0] | in | COMPUTE: the inputs (row i fires when x[i] = 1) |
| thr[3:0] | in | COMPUTE: the threshold T |
| wdata, wrow[3:0] | in | WRITE: the bit and the row; READ: the row |
| cal | in | a rising edge requests a trim search |
| busy | out | no command is taken while it is 1 (reference rewrite, search, reset) |
| cal_done | out | 1 once the search after reset has ended |
| result | out | DEC of the last READ or COMPUTE (READ: 1 = stored 1; COMPUTE: 1 = S > T) |
| VDD, VSS | supply | 1.0 to 1.32 V |

Between logic and column (internal): X[15:0], R[15:0] (the reference column's rows), WR, DC, DR, RD,
T[5:0], and DEC back.

## Modes

- Compute: the logic fires rows x in the compute column and rows therm(max(P, T)) in the reference column
  (P = popcount(x)), so both carry the same load of fired zero cells to within one. When T differs from the
  one last written, the logic rewrites the reference first (busy for one or two cycles).
- Write: one row of one column a cycle (WR, DC or DR); a write pulse from the timing block that ends before
  CLK fall.
- Read: one row, RD = 1: the sense amplifier compares BLB_C with BL_C of the same column.
- Calibrate: no row fired, both inputs at VDD, six SAR steps on T[5:0], MSB first, one operation a step.

## Timing

- CLK low: the logic's outputs change (launched on CLK fall), PRE_B low, all four bitlines to VDD, sense
  amplifier in reset. CLK rise: PRE_B rises, WLEN pulses, each fired 1 discharges its bitline; WLEN falls and
  SAE rises once the dummy word line is low; the output latch holds DEC. The logic samples DEC at the next
  rising edge.
- Latency from the edge that takes a command to the edge that updates result: READ and COMPUTE 2 cycles; a
  COMPUTE with one reference write 3, with two 4. Commands can follow every cycle.
- Clock: the full cycle at 1.0 V is at most 10 ns (row cycle); see Results for the figure at each corner.
- After reset, cal_done rises at the 14th rising edge after rst_n rises.

## Calibration: what you must do

The trim code found by a search holds the residual offset within the row only near the temperature and supply
at which it was found (trim_recal bounds a move of 10 K or 5 % of supply; trim_drift_mismatch shows that a code
kept across the whole range does not hold 3 mV). So you:
- assert cal after a clock stop, after a reset, and after any supply change;
- keep the periodic search on (CAL_EVERY, a parameter of macsum_ctrl; 2^CAL_EVERY cycles between searches)
  short enough that the die's temperature moves less than 10 K between searches at your slowest clock.
A search takes 12 cycles with busy = 1; it starts only between operations and keeps the old code until it ends.

## Results

All figures on this page come from one CI run: `.ci/run` on a clean clone of commit 4629b3f (2026-12-25).
Rows marked "extracted" simulate the sense amplifier and the precharge as extracted from their layouts (Magic,
capacitance only) and the other blocks as schematics with estimated wire loads; "model" rows run the
real-number model with parameters from that run's block simulations.

| what | figure | row, limit | status |
|---|---|---|---|
| wrong decisions, S = T +- 1, T = 1..15 | 0 at the five corners; least margin 10.91 mV (ss_hot) | decide, 0 (extracted) | met |
| wrong decisions after calibration, 40 mismatch samples at ss_hot | 0; least margin 4.81 mV | decide_mismatch, 0 (extracted) | met |
| whole column: writes, calibration, read-back, computes | 0 errors at the five corners | function, 0 (extracted) | met |
| bitline step per count | 16.96 mV (ss_hot) to 25.95 mV; largest 31.80 mV (ff_cold) | step, >= 10 mV (extracted) | met |
| full compute cycle at 1.0 V | 5.13 to 8.65 ns (ss_hot) | cycle, <= 10 ns (extracted) | met |
| energy per operation, tt 1.2 V | 1.091 pJ worst pattern; 0.852 pJ average over random patterns | energy, <= 0.5 pJ (extracted) | not met |
| offset before trim, 40 samples at ss_hot | sigma 5.06 mV | pretrim_sigma (reported) | - |
| residual offset after trim, 40 samples at ss_hot | 0.56 to 4.31 mV; 7 samples above 3 mV | residual_offset, <= 3 mV (extracted) | not met |
| residual offset after trim, five corners, nominal devices | 0.69 to 1.44 mV | residual_offset_drawn, <= 3 mV (extracted) | met |
| sense amplifier decision, 5 mV beyond its trimmed offset, ss_hot | 1.98 ns (count 0), 2.21 ns (count 15) | - | - |
| model against transistors, bitline at sense time | 6.75 mV at count 16 (1.3 mV at count 0, 3.5 mV at count 8) | model_agreement, <= 3 mV | not met |
| predicted column yield, 10,000 samples at ss_hot | 99.93 %: 7 of 10,000 samples decide wrong (26 decisions, least margin -1.74 mV); sigmas from block simulations: cell current 3.91 %, offset before trim 5.40 mV (8 samples), its common-mode move 1.97 mV | yield, >= 99.9 % (stretch, model) | met (stretch), on a model that misses model_agreement |
| logic: self-checking bench, reset test | 0 failures, 0 unknown outputs | logic_bench, logic_reset | met |
| logic: routed with the stock OpenROAD flow, 10 ns clock, 5 % derate | setup 3.19 ns, hold 0.264 ns (slow Liberty, 1.08 V 125 C); setup 4.30 ns, hold 0.110 ns (fast); 0 routing violations | flow_slack_slow, flow_slack_fast, flow_route | met |

The kit's Liberty stops at 1.08 V. At 1.0 V the logic's setup slack is estimated at 1.74 to 2.41 ns (the slow
Liberty's delays scaled by a path simulated in ngspice at 1.0 V; doc/flow.md); hold at 1.0 V is not estimated.

The table below has every row of the specification at every corner (signoff's own figures of the same run;
samples as least .. greatest, with their count). The drawn blocks' own rows: the sense amplifier's residual
offset at the five corners, 0.69 to 1.44 mV (signoff/sense_amp.toml), and the cycle with the drawn precharge,
5.13 to 8.65 ns (signoff/precharge.toml).

<!-- corner table: generated by benches/plot_datasheet.py; do not edit between the markers -->

From CI run of 4629b3f.

| row | tt | ss_hot | ff_cold | sf_cold | fs_cold | samples (ss_hot) | unit |
|---|---|---|---|---|---|---|---|
| function_tt | 0 |  |  |  |  |  |  |
| function | 0 | 0 | 0 | 0 | 0 |  |  |
| decide | 0 | 0 | 0 | 0 | 0 |  |  |
| decide_mismatch |  |  |  |  |  | 0 .. 0 (40) |  |
| residual_offset |  |  |  |  |  | 0.5625 .. 4.312 (40) | mV |
| pretrim_sigma |  |  |  |  |  | 5.059 | mV |
| trim_range | 25.62 | 19.88 | 27.88 | 17.5 | 25 |  | mV |
| step | 21.33 | 16.96 | 25.95 | 17.36 | 25.38 |  | mV |
| disturb | 0 | 0 | 0 | 0 | 0 |  |  |
| cycle | 6.663 | 8.647 | 5.132 | 6.898 | 6.762 |  | ns |
| energy | 1.091 |  |  |  |  |  | pJ |
| model_agreement | 6.745 |  |  |  |  |  | mV |
| yield |  | 99.93 |  |  |  |  | % |
| logic_bench | 0 |  |  |  |  |  |  |
| logic_reset | 0 |  |  |  |  |  |  |
| flow_slack_slow | 0.2639 |  |  |  |  |  | ns |
| flow_slack_fast | 0.1096 |  |  |  |  |  | ns |
| flow_route | 0 |  |  |  |  |  |  |
| trim_drift | 1.312 | 2.188 | 1.812 | 0.9375 | 1.562 |  | mV |
| trim_drift_mismatch |  |  |  |  |  | 0.4375 .. 7.562 (40) | mV |
| trim_recal |  |  |  |  |  | 0.5625 .. 4.562 (40) | mV |
| bias_start | 0 | 0 | 0 | 0 | 0 |  | mV |
| bias_alive | 370.5 | 386 | 349.9 | 400.7 | 355.3 |  | mV |
| trim_reach | 0.7136 | 0.7112 | 0.7718 | 0.5583 | 0.7207 |  |  |

<!-- corner table end -->

## Curves

Every curve comes from the same CI run as the table (made from its run folder by
`python3 benches/plot_datasheet.py build/signoff/macsum/spec doc/datasheet --run "..." --datasheet
doc/datasheet.md`, which also writes the table above); the sense amplifier and precharge are the netlists
extracted from their layouts, the other blocks schematics with estimated wire loads.

![Bitline voltage at sense time against count](datasheet/bitline.png)

![Offset before and after trim, each mismatch sample](datasheet/offset.png)

![Energy by supply branch](datasheet/energy.png)

![One compute cycle](datasheet/cycle.png)

Layouts (layout/draw.py, `make layout`, rendered by `make layout-png`):

![Sense amplifier layout](layout_sense_amp.png)
![Precharge layout](layout_precharge.png)

## Not met

Each stands in signoff/pending with its reason; doc/design_notes.md has the attempts.

- Residual offset after trim (residual_offset): 7 of 40 samples above 3 mV at ss_hot (worst 4.31 mV). The
  offset moves with the common mode for a given mismatch, and the trim's reach falls from count 0 to count 15
  (trim_reach 0.558 at sf_cold against 0.85). With it, trim_recal (0.56 to 4.56 mV) and trim_drift_mismatch
  (0.44 to 7.56 mV) miss in the same samples, and the trim covers 3.46 pre-trim sigma against 4.
- Energy (energy): 1.091 pJ against 0.5 pJ after three attempts; the floor summed over every branch, before
  any driver, is about 580 fJ (a hand estimate; the word lines' 249 fJ are the access area that cell matching
  needs).
- Model agreement (model_agreement): 6.75 mV at count 16 (1.3 mV at count 0, 3.5 mV at count 8) against 3 mV after three attempts; after a write the cells in the
  column give about 1.9 % more charge than the model's current table, about 1.3 % of it not explained.
- Budgets of the plan: the sense amplifier's decision at ss_hot (1.98 to 2.21 ns against 1.5 ns) and energy
  (274 fJ at tt against 60 fJ), word-line edges (90 to 102 ps at tt against 30 ps), the read stack's current
  matching (3.09 % at sf_cold against 3 %), the largest step (31.80 mV at ff_cold against 30 mV), and the
  logic's slow slack against half the period (3.19 ns against 5 ns).
- Records outside CI not rerun since the last circuit change: the crossings (1.0 V at -20 C on the slow corner,
  where the latch did not decide in the offset bench) and the noise estimate; see doc/crossings.md.
