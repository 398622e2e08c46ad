# Review table: each finding of the plan's design review, the test or run that shows it, its result now

Every figure here is from the schematic (kit devices with junction areas, estimated wire loads and coupling
capacitors); nothing is extracted and no model exists yet. "CI" is the clean-clone run of `.ci/run` whose
output the README's table repeats; "working run" names a `signoff sim` command run on this machine while the
circuit was built (same decks and configuration).

| # | finding | test or run | result now |
|---|---|---|---|
| 1 | Trim found at one common mode, used at another | offset bench: residual at counts 0, 1, 8, 15 (`offset.residual_mv`, row residual_offset, 40 samples at ss_hot) and `offset.reach_ratio` (project row trim_reach, every corner) | NOT met. Reach ratio 0.35 (sf_cold) to 0.77 (ff_cold), nominal devices; gm/ID of the pair 13 to 27 /V, so moderate inversion did not give the reach it was meant to. The residual is under 0.7 mV with nominal devices but 0.42 to 5.67 mV in 40 samples at ss_hot, 21 of them above 3 mV (working run `signoff sim signoff/macsum.toml decide offset --corner ss_hot --samples 40 -j 6`; the CI run's figures are in the README). Both rows are in signoff/pending. |
| 2 | Trim step, smallest unit and SA energy | offset bench: `offset.range_mv` at every corner and the goal trim_cover_sigmas; energy bench splits the SA | Step 0.45 to 0.88 mV (<= 1.25 mV at sf_cold: met); range 14.1 to 27.5 mV; pre-trim sigma 4.54 mV in 40 samples at ss_hot (same working run, and the CI run of commit 4e5148c). signoff's goal trim_cover_sigmas reads 5.07 and passes, because it takes the range at tt (23.03 mV); the least range over the corners, 14.09 mV at sf_cold, covers 3.10 sigma (3.40 at ss_hot, the sigma's corner) against 4: NOT met, printed in CI by `make trim-cover` (benches/trim_cover.py) and pending (trim_cover_corners, a tool: row). The decisions themselves hold: decide_mismatch met, 0 wrong in 40 samples, least margin 3.52 mV. SA energy 139.5 fJ (offset bench) and 103 fJ (energy bench's SA branch, CI run) against 60 fJ: NOT met, pending (budget_sa_energy). |
| 3 | Logic outputs change while word lines are open | column and decide benches: ctrl and calib launch on CLK fall; d_cosim bridges delayed by the slow Liberty's clock-to-output (0.530 ns) and driving kit inverters; each decision's inputs checked at SAE rise (`schedule_misses`) | Met at the five corners: column errors 0, decide wrong 0, schedule_misses 0 (working runs `signoff sim ... column` and `... decide --samples 0` at all five corners). The flow's output constraint is not built yet (pending: flow). |
| 4 | Write drivers fight precharge | column bench: write then read of the opposite value (rows 4 and 9), last write then reset and calibration | Met at the five corners (column errors 0, which counts every read, decision and stored cell). WE is the timing block's pulse (WLEN and WR), ended by CLK fall at the latest. |
| 5 | Fired zero cells load BLB_C | decide: x = all ones with 8 zero weights at T = 7 and T = 9, and 15 - T zero weights fired for T = 10..15; column: T = 8 with 7 zero weights; step: P = 16 and P = S | Met at the five corners (decide wrong 0; least margin 13.7 mV at ss_hot, 15.3 mV at sf_cold). Step bench in the CI run of commit 4e5148c: least step 14.83 mV at ss_hot (P = 16) and 15.86 mV (P = S), against 10 mV: met. |
| 6 | Data-dependent BL-BLB coupling | the same decide cases with the estimated BL-BLB and column-to-column capacitors in column/column.sp | Met as in 5. |
| 7 | Matching budgeted only at the warm slow corner | recorded 40-sample decide and offset runs at sf_cold and ss 1.0 V -20 C | Not run yet (pending: mismatch_crossings). The design tables give sigma(I)/I 3.09 % at sf_cold against 3 % (pending: budget_cell_matching). |
| 8 | Cell stability under mismatch | cell-alone margins at fs_cold and sf_cold, 40 samples (recorded); `disturb.min_high_margin_mv` in CI | The cell-alone bench is not built (pending: cell_stability). Disturb in the CI run of commit 4e5148c: flips 0 at the five corners, least stored-high margin 446 mV (sf_cold) to 727 mV (fs_cold). |
| 9 | Energy table | energy bench split by supply branch | e_op 0.960 pJ at tt against 0.5 pJ: word lines 450 fJ, timing 341 fJ, SA 103 fJ, precharge 66 fJ (CI run of commit 4e5148c). NOT met, attempt 1 of 3 (docs/design-notes.md), pending. |
| 10 | Asymmetric cell | read cases in the column bench (8 reads of 1 and 8 of 0, and 2 reads after writes of the opposite value) | Symmetric cell; reads right at the five corners (column errors 0). |
| 11 | CI time | each bench run's time in the CI run, below | The whole `.ci/run` took 31 min 3 s on the 8 cores (CI run of commit 4e5148c), within the plan's 60 minutes. |
| 12 | Unequal input loading | offset bench on the whole sense_amp leaf, matched off gate on INP | Systematic offset -0.70 to +0.05 mV over the corners with nominal devices (offset bench, `offset.pretrim_mv`), included in every residual. |

## CI time

Times of the clean-clone CI run of `.ci/run` on 2026-12-25 (commit 4e5148c, 8 cores, `signoff run` with its
default workers; the README's table is that run's), each run's time from its run folder's first input file to
its last log. The whole `.ci/run` took 31 min 3 s (wall), 235 CPU-minutes, against the plan's 60 minutes;
`signoff run`'s spec group took 1803 s of it. The plan's cost estimate is devices x simulated ns x 3.5 ms; the
whole-column decks hold about 650 MOS devices (561 in the column), column simulates 711 ns (88.8 cycles of
8 ns), decide 583 ns (72.8 cycles).

| bench | runs in CI | time a run | CPU-minutes, all runs | plan's estimate a run |
|---|---|---|---|---|
| column | 5 corners | 3.5 to 4.0 min | 18.6 | about 27 min (650 x 711 ns x 3.5 ms) |
| decide | 5 corners + 40 samples at ss_hot | 2.5 to 3.3 min | 125.3 | about 22 min |
| offset | 5 corners + 40 samples at ss_hot | 1.1 to 2.0 min | 72.4 | - |
| step | 5 corners | 2.2 to 2.8 min | 13.1 | - |
| disturb | 5 corners | 0.6 to 0.8 min | 3.6 | - |
| cycle | 5 corners at 1.0 V | 0.5 min | 2.5 | - |
| energy | tt | 0.9 min | 0.9 | - |
| fault short_access | 1 run (disturb on the patched copy) | 42 s (the faults group) | - | - |

The d_cosim decks needed their tolerances set apart to get there (docs/design-notes.md, "CI time"); the decide
deck is 72.8 cycles, not the plan's 37, because ctrl rewrites the reference on every change of the threshold
and the weights change by writes where a sum needs them. The working runs of the same decks while the circuit
was built took 2 to 2.5 times as long a run (column 7.8 to 9.1 min, decide 6.9 to 7.4 min); the cause of that
difference was not looked into.
