# macsum-latch

An analog memory IP on IHP SG13G2: a 16-cell binary compute-in-memory column whose latch sense amplifier
decides whether the sum of input AND weight, read as a bitline discharge, exceeds a threshold set by a
reference column of identical cells. Cells are sized for current matching; the sense amplifier's offset is
nulled at every start-up by a 6-bit successive-approximation trim that the logic runs. The aim is no wrong
decision at one count from the threshold, for thresholds 1 to 15, from 1.0 to 1.32 V and -20 to 85 C, over
corners and mismatch.

State: first cut of every block as transistors (schematic, not drawn), the logic in the loop through
ngspice's d_cosim, every bench of the specification's rows but the model, yield, logic-bench and flow rows.

## Block diagram

```
  op x[15:0] thr[3:0] wdata wrow rst_n                       clk (bench, through a kit buffer)
   |    |      |       |     |    |                             |
 +-v----v------v-------v-----v----v------+  X[15:0]   +---------v---------+
 | rtl/ctrl.sv + rtl/calib.sv            |----------->| cells/timing.sp   |-- PRE_B, WLEN, SAE, WE
 |  popcount P, reference rows           |  R[15:0]   | replica pulse,    |
 |  therm(max(P,T)), reference rewrite,  |  WR DC DR  | dummy row, SAE    |
 |  write/read sequencing, SAR trim;     |  RD T[5:0] | latch             |
 |  outputs launched on CLK fall         |            +-------------------+
 +-------------------^-------------------+
                     | DEC (sampled at the next CLK rise)
 compute column (16 rows)                    reference column (16 rows)
 wl_driver -> WLC[i] -> bitcell              wl_driver -> WLR[i] -> bitcell      (WLEN gates every row)
 BL_C / BLB_C: precharge, write_driver       BL_R / BLB_R: precharge, write_driver
      |  BLB_C -> INP                             | BLB_R -> INR
      |  BL_C  -> INB                             |
      +-------------> cells/sense_amp.sp: INN = RD ? INB : INR; StrongARM; trim T[5:0] on the
                      integration nodes; NAND output latch -> DEC
```

Leaves (one hand-written subcircuit a file, each size's reason beside the device): cells/bitcell.sp,
wl_driver.sp, precharge.sp, write_driver.sp, sense_amp.sp, timing.sp. column/column.sp (typed out by
column/gen_column.py) joins them with the kit's wire-load capacitors and estimated coupling capacitors. The
logic is synthesisable SystemVerilog in rtl/. Sizing tables come from design/ (gm/ID and delay sweeps of the
kit's devices, `make design-tables`).

## Results

RESULTS_TABLE

## Set-up and use

The project needs `signoff` (the sign-off command; it is installed on this machine and is not part of the
repository), ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3 and the IHP SG13G2 kit under
$PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failing item stands in signoff/pending.

```
make main   # the main job: the column bench at typical (logic in d_cosim), the step bench at typical and
            # the plot of bitline voltage at sense time against count (docs/step_tt.png)
make test   # everything CI runs (.ci/run calls it): Python packages, every generated file rebuilt and
            # compared, the logic built and tested, the Python tests, `signoff run` on each
            # configuration in signoff/, the trim's cover of the pre-trim sigma at the least range
            # over the corners (benches/trim_cover.py), and the open items of signoff/pending
```

Other targets are listed at the top of the Makefile.

## Where things are

- signoff/macsum.toml: the project's configuration (benches, leaf cells, faults, own rows); it includes
  signoff/macsum.limits.toml, the specification's locked rows. signoff/pending: every open item, with its
  reason.
- benches/: plain ngspice decks (step, disturb, cycle, energy: typed out by benches/gen_decks.py; column and
  decide: typed out by benches/gen_cosim.py with their harness programs), the offset command bench
  (benches/offset.py), the trim-cover figure (benches/trim_cover.py, run on signoff's values.csv) and the plot
  script.
- docs/design-notes.md: each design failure met, its cause and fix. docs/review.md: the design review's
  findings, the run that shows each, and each bench's CI time. doc/design_review.rst: review cases that held.
  docs/notes/sense_amp.md, rtl/notes.md, design/NOTES.md, design/sizing.md: block notes.
- tests/: Python tests of the measurement scripts (tests/cases/ holds their inputs) and the planted fault
  (tests/faults/).
