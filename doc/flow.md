# Logic flow

The logic (`rtl/ctrl.sv`, top `macsum_ctrl`, with `rtl/calib.sv`) goes through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2, sg13g2_stdcell) by one script.

## How you run it

- `make flow` runs `flow/run.py`: the whole flow from an empty `build/flow`, on 2 cores, then prints the
  figures. It fails (non-zero exit) when a step fails, a report is missing or a number cannot be read.
- The command bench `flow` in `signoff/macsum.toml` runs the same script in signoff's run folder
  (`$SIGNOFF_DIR/flow`), so every figure comes from that run: `signoff sim signoff/macsum.toml flow --corner tt`.
  Its rows are flow_slack_slow, flow_slack_fast (at least 0 ns) and flow_route (no violation).
- `make flow-vdd` (outside CI, after `make flow`) gives the 1.0 V estimate of the last section.
- The parser's tests: `python3 -m pytest tests/test_flow.py`.

Files in `flow/`: `config.mk` (the design's settings), `constraint.sdc`, `make_tracks.tcl`, `fastroute.tcl`,
`slack.tcl` (slack per corner, run by the flow's final step), `run.py`, and for the 1.0 V estimate
`logic_vdd.sp`, `logic_vdd.v`, `logic_vdd.tcl` and `slack_vdd.tcl`.

## Settings

| setting | value | why |
|---|---|---|
| corners | CORNERS = slow fast (the platform's SLOW_LIB_FILES, FAST_LIB_FILES) | the flow repairs both |
| derate | set_timing_derate -early 0.95, -late 1.05, no corner named | 5 % at both corners |
| hold margin | HOLD_SLACK_MARGIN = 0.1 ns | repairs hold past zero |
| synthesis | SYNTH_HDL_FRONTEND = slang | the RTL is SystemVerilog |
| die | CORE_UTILIZATION = 35 %, PLACE_DENSITY = 0.60 | small: 218 um square with the rings |
| clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 um | Liberty's fanout limit of 8 |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | on the cells' grid |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 | |
| fillers | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

## Constraints

The clock is 10 ns, the column's cycle at 1.0 V, 50 % duty.

| ports | constraint | reason |
|---|---|---|
| row_x, row_r, wr, dc, dr, rd, trim | launched on clk fall; output delay 5 ns (max) and 0 (min) against clk fall | the column takes them before the next rise: half a period |
| dec | input delay 0 against clk fall | DEC has settled by clk fall and is sampled at the next rise: half a period |
| op, x, thr, wdata, wrow, cal, rst_n | input delay 2 ns (max), 0 (min) against clk rise | a host register on the same clock |
| cal_done, busy, result | output delay 2 ns (max), 0 (min) against clk rise | the same host |

The architecture sets no budget for the host side: the 2 ns each way is this flow's choice. Inputs are driven
by sg13g2_buf_1 (clk by sg13g2_buf_4). Each output has a 10 fF load. The SDC stops the flow if any port is
left out.

## Figures

The numbers below come from the `signoff sim signoff/macsum.toml flow --corner tt` run of 2026-12-25. They are
for the routed layout, with parasitics that OpenRCX extracted from it. `make flow` gave the same figures.

| corner | setup slack | hold slack | worst (row figure) |
|---|---|---|---|
| slow (1.08 V, 125 C) | 3.1925 ns | 0.2639 ns | 0.2639 ns |
| fast (1.32 V, -40 C) | 4.2973 ns | 0.1096 ns | 0.1096 ns |

After detailed routing there are 0 DRC violations and 0 antenna nets (route_violations 0). The flow takes 100
to 110 s of wall time on 2 cores, of which detailed routing takes 40 to 47 s. The cells cover 14149 um2, 43 % of
the core.

Worst paths at the slow Liberty:
- Setup: the reset synchroniser's output to the asynchronous reset of a falling-edge register (a recovery
  check, 3.19 ns). Next is c_wrx to row_x[3] (3.35 ns). Both are half-cycle paths, from a rising-edge register
  to a falling-edge one.
- Hold: rst_sync[0] to rst_sync[1] (0.26 ns).

## Slack at 1.0 V

The kit's Liberty stops at 1.08 V. The architecture asks that the slack at the slow Liberty be at least half
the period (5 ns), so that 1.0 V keeps a margin.

**The figure misses that ask.** At the slow Liberty the setup slack is 3.19 ns, against 5 ns. The worst of
setup and hold (the row's figure) is 0.26 ns.

The ask cannot be met as stated once outputs launch on clk fall. Every path from a rising-edge register to a
falling-edge one has half a period, less the clock-to-Q delay. So does every column output, which is
constrained to half a period against clk fall. Neither kind of path can leave 5 ns of slack.

What 1.0 V leaves, estimated with `make flow-vdd` (2026-12-25):
- ngspice times a path of kit cells (`flow/logic_vdd.sp`, the kit's transistor netlists with no wires): a
  clock buffer, a flip-flop's CLK to Q, three buf_1 stages at fanout 8, then xor2, nand2, nand4 and a221oi at
  fanout 4. OpenSTA times the same path at the slow Liberty (`flow/logic_vdd.v`, `flow/logic_vdd.tcl`).

  | where | path |
  |---|---|
  | slow Liberty (1.08 V, 125 C), OpenSTA | 1.971 ns |
  | ss 1.08 V 125 C, ngspice | 2.199 ns |
  | ss 1.0 V 125 C, ngspice | 2.654 ns |
  | ss 1.0 V 85 C, ngspice | 2.711 ns |
  | ss 1.0 V -20 C, ngspice | 2.841 ns |

  - At 1.0 V the path is slowest cold.
  - At the same point, ngspice is 11.6 % slower than the Liberty on this path.
- Two scales follow from these runs:
  - 1.292 is the slowest 1.0 V path over the ngspice path at 1.08 V, 125 C (supply and temperature alone).
  - 1.441 is the same path over the Liberty's. It also covers the gap between ngspice and the Liberty.
- OpenSTA then times the routed design at the slow Liberty with a late derate of 1.05 times each scale
  (`flow/slack_vdd.tcl`).
  - At 1.292 the setup slack is 2.41 ns. At 1.441 it is 1.74 ns.
  - Both are on the path x[7] to c_hi[1] (popcount and max, one cycle after the host's 2 ns).
  - The capture clock keeps the early derate of 0.95, so both figures err on the slow side.
  - With a scale of 1.0 the same script gives back the flow's 3.1925 ns.
- So, by this estimate, the logic keeps 1.7 to 2.4 ns of setup margin at 1.0 V. If every delay doubled
  (scale 2.0, a hand run of the same script), the slack would be -0.77 ns.
- Hold at 1.0 V was not estimated: cells are slower on both sides of each hold check. The fast Liberty's
  0.11 ns is the flow's hold figure.

## What was not run, and what the flow leaves

- The flow's KLayout DRC (`make drc` in `$FLOW_HOME` with this configuration, the platform's
  sg13g2_minimal.lydrc) was run once by hand on the routed GDS. It found 15 errors, every one a density or
  coverage rule over the whole block: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k,
  TM1.c/d, TM2.c/d. It found no width, spacing or enclosure error.
- With the flow's density fill (USE_FILL = 1), 11 remain:
  - AFil.g/g1, AFil.g2/g3 and GFil.g;
  - M1.j/k to M5.j/k;
  - M1Fil.h/k to M3Fil.h/k.
- These rules hold for a chip, and fill for them comes when the block is placed. Neither run is part of the
  bench.
- The flow's LVS (`make lvs`) was not run; as installed here it is known to fail.
- signoff does not time this block itself (configuration of kind models). The slack figures are the flow's
  OpenSTA.
