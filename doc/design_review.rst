Design review table
===================

Every case raised by the reviews of this design, one row each: the failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and what that run shows now. The reviews were:

- the plan's first round (findings 1 to 12) and second round (13 to 17), read against the specification by
  hand, no simulation;
- two trim cases raised by a later reading of the plan (T1, T2);
- a reading of the sense amplifier's second topology against the specification before it was built (R1 to
  R10), a second one of the cell as built (S1 to S7), and a third of the bias current and an input-select
  change (B1 to B12), each by hand with single-device runs of the kit's models.

Every figure is from the schematic unless it says "extracted". "CI" is the clean-clone run of ``.ci/run`` that
the README's table repeats; "working run" names a ``signoff sim`` command run on this machine while the design
was built (same decks, same configuration). Severity: high (a locked row fails), medium (a budget or a project
row fails, or a locked row loses its margin), low (a cost or a figure to watch).

Plan review, first round
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - 1
     - Trim found at one common mode (inputs at VDD), used at another (a T = 15 decision 0.3 to 0.45 V lower):
       integration-node trim refers to the input through I/gm, which moves with common mode.
     - high
     - First stage at a fixed current (current-source tail biased from a constant-gm cell), pair near weak
       inversion (16u/0.18u), residual measured at four common modes.
     - offset bench: ``offset.residual_mv`` (counts 0, 1, 8, 15; row residual_offset, 40 samples at ss_hot) and
       ``offset.reach_ratio`` (row trim_reach, every corner).
     - Residual 0.20 to 1.14 mV at the five corners (working run, nominal devices). In 40 samples at ss_hot
       the residual still exceeds 3 mV in some samples: NOT met after three attempts, pending with its figures
       (README for the CI run; doc/design_notes.md). Reach ratio 0.55 to 0.76: NOT met, pending.
   * - 2
     - Trim step, smallest unit and SA energy cannot all hold.
     - high
     - Unit a minimum switch (about 0.35 fF switched); LSB budget 1.0 mV at ss_hot (finding 14).
     - offset bench: ``offset.range_mv`` (goal trim_cover_sigmas), ``offset.lsb_mv``; energy bench splits the SA.
     - LSB 0.80 mV at ss_hot, 0.70 to 1.08 mV over the corners; least reach from mid code 22.1 mV at sf_cold
       (working run). SA energy 109 to 223 fJ a decision (offset bench), 174 fJ at tt against 60 fJ: NOT met,
       pending (budget_sa_energy).
   * - 3
     - Logic outputs change while word lines are open.
     - high
     - ctrl and calib launch on CLK fall; d_cosim bridges delayed by the slow Liberty's clock-to-output.
     - column and decide benches (``schedule_misses``, ``column.errors``, ``decide.wrong``).
     - Met at the five corners in the CI run (column errors 0, decide wrong 0). The flow's output constraint is
       not built yet (pending: flow).
   * - 4
     - Write drivers on a level fight precharge.
     - high
     - WE is the timing block's pulse, ended before CLK fall.
     - column bench: write then read of the opposite value, last write then first SAR step.
     - Met at the five corners (column errors 0, CI run).
   * - 5
     - Fired zero cells load BLB_C; an all-ones reference never does.
     - high
     - Reference programmed with T ones, fires rows 0..max(P,T)-1.
     - decide (x all ones, 7 to 9 zero weights at T = 7..9), step (P = 16 and P = S).
     - Met at the five corners (decide wrong 0, step at least 10 mV; CI run).
   * - 6
     - Data-dependent BL-BLB coupling.
     - medium
     - Estimated coupling capacitors in column/column.sp; finding 5's reference cancels it to one count.
     - the decide cases of 5 with the coupling capacitors.
     - Met as in 5.
   * - 7
     - Matching budgeted only at the warm slow corner.
     - medium
     - sigma(I)/I <= 3 % at sf_cold; 40-sample decide and offset runs at sf_cold and ss 1.0 V -20 C.
     - recorded crossing runs (make target).
     - Not run yet (pending: mismatch_crossings). Design tables: sigma(I)/I 3.09 % at sf_cold (pending:
       budget_cell_matching).
   * - 8
     - Cell stability never checked under mismatch at its own corners.
     - high
     - Margins >= 4 sigma at fs_cold and sf_cold from a cell-alone bench; ``disturb.min_high_margin_mv`` in CI.
     - cell-alone bench (make target, 40 samples); disturb bench.
     - Cell-alone bench not built (pending: cell_stability). Disturb: no flip at the five corners (CI run).
   * - 9
     - The energy table left out 100 to 150 fJ and underpriced the word line.
     - medium
     - Budget re-split; t_WL floor 0.2 ns at the fastest corner.
     - energy bench split by supply branch.
     - 0.960 pJ at tt against 0.5 pJ on the first cut (attempt 1); 1.091 pJ after attempts 2 and 3 (energy
       bench, working run; doc/design_notes.md): out of reach, pending (energy).
   * - 10
     - Asymmetric cell breaks reads and writes of 0.
     - medium
     - Symmetric cell only.
     - read cases in the column bench.
     - Reads right at the five corners (column errors 0, CI run).
   * - 11
     - CI time.
     - medium
     - Per-bench cost budget; the 40 mismatch runs scheduled first; short decide deck for the samples.
     - CI log times per bench (section "CI time" below).
     - See "CI time".
   * - 12
     - Unequal input loading: INN carries an off gate, INP does not.
     - medium
     - Matched off gate on INP beside the always-on gate.
     - offset bench on the whole sense_amp leaf.
     - Systematic offset -0.61 to -1.33 mV over the corners (``offset.pretrim_mv``, working run), in every
       residual.

Plan review, second round
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - 13
     - Deep weak inversion shrinks the trim to nU_T ln(C_P/C_N), 1.6 to 2.1 sigma with MOS units.
     - high
     - Unit a switch whose off state nearly vanishes; reach sized at sf_cold.
     - offset bench: ``offset.range_mv`` at every corner (goal trim_cover_sigmas).
     - Least reach 22.1 mV at sf_cold (working run), 3.63 pre-trim sigma (6.07 mV in 40 samples at ss_hot)
       against 4: NOT met, pending; the CI run's figure is in the README.
   * - 14
     - Two trim budgets contradicted each other (LSB at ss_hot against reach at sf_cold).
     - medium
     - LSB <= 1.0 mV at ss_hot; residual budget one LSB + change over common mode + reach change x offset.
     - offset bench: ``offset.lsb_mv``; ``offset.residual_mv`` in 40 samples at ss_hot.
     - LSB 0.80 mV at ss_hot (working run): met. Residual: README (CI run).
   * - 15
     - A drawn block's analog configuration could not run its bench.
     - high
     - Each analog configuration lists every leaf, ``layout = ""`` for the undrawn ones, and the kit's standard
       cells.
     - ``signoff run`` on signoff/precharge.toml and signoff/sense_amp.toml in CI.
     - precharge: drc 0, lvs match, cycle_drawn run on the extracted precharge (worst 7.30 ns, ss_hot; working
       run); sense_amp: README (CI run).
   * - 16
     - Energy lines below their own fixed loads.
     - medium
     - Budget re-split from measured branch floors.
     - energy bench split by branch; attempts in doc/design_notes.md.
     - Timing's charge split by group (working run); WLEN's driver and fan-out and the row driver's NAND node
       cut (attempts 2 and 3): 1.091 pJ worst, 0.852 pJ random average. The floor summed over every branch is
       about 580 fJ (hand estimate, design notes): out of reach, pending (energy).
   * - 17
     - The drift bound held no limit where it is worst (clock stopped while the die cools).
     - high
     - Recalibration on cal and every 2^CAL_EVERY cycles; the host asserts cal after a clock stop, a reset or a
       supply change; row trim_recal (-10 K, +5 %, 40 samples at ss_hot); recorded 40-sample run at sf_cold
       (+10 K).
     - offset bench ``offset.recal_residual_mv`` (row trim_recal); column bench with a cal request and a
       periodic search.
     - Recalibration bound 0.23 to 1.20 mV at the five corners (working run); 40 samples at ss_hot: above
       3 mV in some samples, NOT met, pending (README for the CI run). Column bench: a cal request during a
       compute's reference writes and one periodic search, computes checked after each (CAL_EVERY = 5);
       rtl-test covers cal between and during operations, a held cal, cal during a search, reset mid-search.
       The 40-sample sf_cold run: doc/crossings.md.

Trim cases
----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - T1
     - Trim found at one temperature or supply, used at another: the trim follows the pair's I/gm, which
       follows absolute temperature and the supply.
     - high
     - Constant-gm bias (the supply no longer moves the current); recalibration bounds the temperature move
       (finding 17).
     - offset bench ``offset.drift_residual_mv`` (rows trim_drift, every corner, and trim_drift_mismatch,
       40 samples at ss_hot).
     - trim_drift 0.80 to 1.80 mV at the five corners (working run): met. trim_drift_mismatch: 0.92 to 7.36 mV in
       40 samples, NOT met, pending (README for the CI run).
   * - T2
     - The trim budget does not close: residual from the change over common mode, a search error of up to one
       LSB, a reach short of four sigma.
     - high
     - Residual measured after the same SAR as the logic at four common modes; rows trim_reach and the goal.
     - offset bench (rows residual_offset, trim_reach, goal trim_cover_sigmas).
     - As findings 1, 13 and 14.

Sense amplifier's second topology
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - R1
     - Tail headroom at count 16 (lowest input 0.55 V at 1.0 V): the pair's source sits 40 to 140 mV above
       ground at ss 1.0 V -20 C, sf_cold and ss_hot, so the tail source leaves saturation.
     - high
     - None in the circuit: the bench keeps the budget's 0.45 VDD swing (the column's own is smaller). The tail
       switch was made wide (20 mV); the pair wide (W/L 89) for the least VGS.
     - offset bench at sf_cold (reach ratio, count-15 residual); crossing runs at ss 1.0 V -20 C.
     - S at 15 to 17 mV at count 16 at ss_hot and sf_cold (scratch transient); reach ratio 0.55 at sf_cold:
       NOT met, pending (trim_reach). Crossing at ss 1.0 V -20 C: doc/crossings.md.
   * - R2
     - The tail current follows the common mode (drain voltage 0.42 V at count 0, 0.12 V at count 16), so
       ID/gm moves.
     - medium
     - Long tail (L = 0.5u); pair near weak inversion so ID/gm moves little with current.
     - offset bench: reach ratio and residual at four counts.
     - As R1.
   * - R3
     - Charge sharing on S at SAE kicks the floating bitlines (about 0.45 V step on S, 50 mV on the bitlines).
     - medium
     - Trickle device keeps S near its working level in reset; input gates widened to 3u/6u so the kick
       settles; the offset bench's inputs float on 86 fF.
     - offset bench with floating inputs; inputs held by their sources compared (scratch run); one input gate
       made 20 % wider (scratch run).
     - Held and floating inputs gave the same reach ratio at tt (0.64 against 0.65). A 20 % wider input gate
       moved the residual by 3.8 mV at count 15 with 1u/2u gates: the kick's settling through the gate is one
       cause of the residual that remains (residual_offset, pending).
   * - R4
     - VB is kicked through the tail's drain-gate capacitance at SAE, by an amount that depends on the count.
     - medium
     - VB decoupling gate (16 um2) beside the tail's 16 um2; constant-gm cell restores VB.
     - offset bench residual at four counts.
     - Included in the residuals above.
   * - R5
     - A 0.5 fF trim unit cannot meet both the LSB and the energy budget.
     - high
     - Unit reduced to a minimum switch; integration nodes about 25 fF a side.
     - offset bench ``lsb_mv``, ``range_mv``; energy bench's SA branch.
     - LSB 0.78 mV at ss_hot: met. SA energy 173 fJ at tt against 60 fJ: NOT met, pending (budget_sa_energy).
   * - R6
     - The trim switch turns off near the end of integration at ss 1.0 V -20 C.
     - medium
     - The switch is the unit, so its channel is the capacitor while it conducts.
     - offset bench at the corners; crossing run at ss 1.0 V -20 C.
     - Five corners: residual at most 1.14 mV (working run). Crossing at ss 1.0 V -20 C: doc/crossings.md.
   * - R7
     - Bias from a PMOS against a rail: 3.5x spread and +16 % current for +5 % supply.
     - medium
     - Constant-gm bias with start-up.
     - offset bench drift figures (+5 % supply); bias bench (start-up, row bias_start).
     - Supply drift 0.33 to 1.30 mV (``offset.drift_vdd_mv``, five corners, working run), from 3.8 mV with the
       PMOS bias (attempt 2). bias_start: 0 mV at the five corners (working run).
   * - R8
     - Decision time at ss_hot against 1.5 ns when the node capacitance grows.
     - medium
     - Tail 43 bias units; nodes kept small.
     - offset bench ``t_decide_ps``, ``t_decide_count15_ps``; cycle bench.
     - 1.59 ns at count 0 and 1.62 ns at count 15, ss_hot (working run): NOT met against the 1.5 ns target.
       Cycle 4.33 to 6.99 ns at 1.0 V (working run): row met.
   * - R9
     - Start-up and VB settling: the first search after reset could run on an unsettled tail.
     - medium
     - Bias runs whenever the supply is up (reset does not touch it); start-up bench.
     - bias bench (1 us and 10 us ramps, every corner).
     - VB within 0 mV of its operating point 1 us after the slower ramp, five corners (working run).
   * - R10
     - A late decision leaves the previous DEC in the NAND latch with no flag.
     - low
     - Decision well within half a period at the slow corners.
     - cycle bench; column and decide benches with results that alternate.
     - Column and decide: README (CI run).

Sense amplifier as built
------------------------

A second fresh reading, of the cell as built (constant-gm bias, trickle, bare-switch trim unit, 3u/6u input
gates), by hand with single-device runs of the kit's models; no bench was run for it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - S1
     - The sense amplifier's input loads each sensed bitline with about 38 fF, twice the first cut's 19 fF: the
       bitline grows from about 86 fF to 106 fF and the step shrinks by about a fifth.
     - high
     - A gate capacitor XCN on the timing replica's node N: the word-line pulse and the step about 1.5 times
       (cells/timing.sp), after decide_mismatch failed (doc/design_notes.md).
     - step bench at the five corners; decide (full deck at the corners, short deck in 40 samples).
     - Before: 11.95 mV at ss_hot, 13.05 mV at sf_cold (budget 15), and 3 of 40 samples wrong (CI run of
       f8d87d1). With XCN: smallest step 16.7 mV at ss_hot and 17.4 mV at sf_cold, largest 29.5 mV at fs_cold
       (budget 30); 0 wrong in 40 samples at ss_hot (working runs). The CI run's figures are in the README.
   * - S2
     - The tail current varies 20 to 26 % (sigma) from sample to sample through the bias unit's small area
       (0.375 um2), so the decision time spreads (1.37 to 2.02 ns at ss_hot in 40 samples).
     - medium
     - None this round (a 4-unit diode needs four times the bias current or the area); the decision's worst
       case is covered by the column benches.
     - decide short deck in 40 samples at ss_hot (CI); cycle bench.
     - Decide in 40 samples: README (CI run). Cycle 4.33 to 6.99 ns at the five corners (working run).
   * - S3
     - The start-up branch's pull-down (0.5u/0.5u) beats its pull-up by little at fs_cold: in about 20 % of
       mismatch samples there the start-up stays on and sets the bias, which then follows the supply.
     - medium
     - Widen the pull-down (2u/0.5u) once the layout allows it; not done in this round.
     - bias bench with mismatch at fs_cold (not run).
     - Open, pending (bias_startup_margin).
   * - S4
     - The trickle slews the pair's source only 18 to 40 mV/ns, so the step on it at SAE is about 0.2 V at
       count 0 and 0.4 V at count 16: the kick depends on the count.
     - medium
     - None this round; it is one of the causes of the residual that remains.
     - offset bench residual at counts 0, 8, 15 in 40 samples.
     - residual_offset NOT met (pending).
   * - S5
     - The tail's drain kicks VB by +26 mV (count 0) and +10 mV (count 16) at SAE, and VB recovers over 16 to
       25 ns, so part of a kick carries into the next decisions.
     - medium
     - None this round (a 1 pF decoupling or a buffer on VB).
     - decide and column benches (decisions back to back).
     - Column and decide: 0 errors at the five corners (working runs).
   * - S6
     - The bias start-up row compares copies of one circuit and cannot fail on a dead bias; the held copy's
       output latch started at mid-rail.
     - low
     - Row bias_alive (lowest VB of the copies at least 200 mV); output latches set by .ic.
     - bias bench (rows bias_start, bias_alive).
     - bias_alive 308 to 366 mV, start error 0 mV at the five corners (extracted sense amplifier, working run).
   * - S7
     - Static current about 3 uA at tt (bias, trickle, start-up pull-up): about 30 fJ per 8 ns operation.
     - low
     - None; counted in the energy work that follows.
     - energy bench.
     - Energy row pending (energy, budget_sa_energy).

Sense amplifier's bias, second round
------------------------------------

A fresh reading, before it was built, of two changes made against the failing decide_mismatch row: the
off read gate on GP fed from INB (B1, B2, B10, B11) and XRB 12u instead of 24u (B3 to B9), with
single-cell runs of the schematic at the corners. The longer word-line pulse (XCN, a size) came after it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - B1
     - The proposed fix for the short deck's half-step margin (the off read gate on GP taking its far side from
       INB, so that both pair gates see BL_C alike) does not remove the shift on the schematic: the off gates
       couple about 1e-18 F; the shift tracks the fired zero cells.
     - high
     - Not built. On the extracted cell about 3 of the 5 mV come from the select row's straps (INB-GN 2.14 fF, no
       counterpart on GP); a balanced draw of the row is left to the layout's next round. The margin was restored
       by a longer word-line pulse (XCN in cells/timing.sp).
     - decide short deck, 40 samples at ss_hot; an edited copy of the extracted netlist with the coupling mirrored.
     - Mirrored copy: -12.1 / +7.8 mV at T = 1 against -15.2 / +5.0 (nominal devices, ss_hot). With XCN and XRB
       12u: 0 wrong in 40 samples, least margin 4.64 mV (CI run of d3b5aa9, extracted).
   * - B2
     - With the change of B1, BL_C alone carries 5.4 fF more: a stored 0 reads with a 5 % smaller step and a read
       offset 0.59 mV away from the compute offset that calibration sees.
     - low
     - Not applicable: the change of B1 is not built.
     - column bench reads.
     - Column bench: see the README (CI run).
   * - B3
     - Kickback at SAE on a floating BL_C, with either netlist and either bias current.
     - low
     - None needed: 0.4 mV dip, the same in both netlists (single-cell runs).
     - offset bench (floating inputs).
     - Nothing to mend.
   * - B4
     - Leakage of an off read gate at ff 1.32 V 85 C through a compute (10 to 13 nA).
     - low
     - None needed: at most about 0.2 to 0.36 mV over the 1.5 ns the bitlines float, against a step of 20 to 30 mV
       there.
     - crossing run at ff 1.0 V 85 C (doc/crossings.md).
     - Not rerun this round.
   * - B5
     - XRB 12u instead of 24u doubles the tail current, but at the count-16 level the tail's drain falls to 49 to
       57 mV (32 mV at ss 1.0 V -20 C) and the source runs in triode: the count-16 current rises only 1.2 to 1.4
       times, and the trim's reach over common mode may fall.
     - high
     - Tried: XM0 64u and XMS 8u to give the headroom back. It made the extracted cell worse (residual 3.06 mV and
       drift 3.81 mV at ff_cold, reach 0.45 at sf_cold) and was dropped. Kept: XRB 12u with the 32u tail.
     - offset bench at the five corners (reach_ratio, residual, trim_drift); residual_offset in 40 samples.
     - CI run of d3b5aa9 (offset bench, extracted): reach ratio 0.558 (sf_cold) to 0.772 (ff_cold), against
       0.65 to 0.76 with 24u: at sf_cold it fell, as the case expected; trim_reach stays pending. Residual at
       the corners 0.69 to 1.44 mV, drift 0.94 to 2.19 mV (rows met).
   * - B6
     - Twice the current does not cure the slowest decisions: at ss 1.0 V -20 C and the count-16 level a 5 mV
       decision takes 2.96 ns (3.34 ns with 24u), past the 2.3 ns SAE window; a late decision leaves the old DEC
       (R10, now seen).
     - medium
     - None more this round: the decide rows at the five corners and in 40 samples at ss_hot pass; the crossing at
       ss 1.0 V -20 C stays pending (crossings). Candidates: a larger bias unit (S2), a defined DEC for an
       unresolved step.
     - decide short deck in 40 samples; offset bench t_decide_ps; crossing runs (make crossings).
     - Offset bench, extracted, ss_hot: 1.98 / 2.21 ns at counts 0 / 15 (CI run of d3b5aa9; the target of 1.5
       ns NOT met). Decide: 0 wrong in 40 samples (same run).
   * - B7
     - With twice the current the pair moves toward moderate inversion: the LSB grows about 9 %.
     - medium
     - None needed: the LSB stays under the 1.0 mV budget at ss_hot.
     - offset bench lsb_mv.
     - 0.64 mV at ss_hot, 0.89 mV at ff_cold (offset bench, extracted, CI run of d3b5aa9).
   * - B8
     - The static current in reset doubles: about +31 fJ an operation at tt.
     - low
     - None in this change; counted in the energy work (energy row).
     - energy bench.
     - Energy row pending.
   * - B9
     - Bias start-up and the constant-gm cell at XRB 12u: the current need not follow 1/R exactly near moderate
       inversion.
     - low
     - None needed: VB rises 33 to 42 mV at every corner and the start-up pull-down is driven harder.
     - bias bench (bias_start, bias_alive).
     - Start error 0 mV, VB 350 to 401 mV at the five corners (working run, schematic).
   * - B10
     - A new INB track beside GP and GN (the change of B1) would couple BL_C unequally into the pair's gates.
     - medium
     - Not applicable: the change of B1 is not built.
     - decide and column benches on the extracted cell.
     - Not applicable.
   * - B11
     - Compute-mode matching of the two sensed bitlines with the change of B1.
     - none
     - None.
     - -
     - Nothing found.
   * - B12
     - Comments and docs of the bias sizes and the input select follow the netlist.
     - low
     - Done for the bias sizes (cells/sense_amp.sp); the input select is unchanged.
     - -
     - Done.

Cases found while building the model
------------------------------------

Found by the model bench's block simulations and scratch decks against the step deck (tt, working runs,
doc/design_notes.md); each stands here with its fix or reason for none.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - #
     - case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - M1
     - A write that pulls BLB_C low drags the sense amplifier's input gate GP with it; GP's rise at precharge
       kicks the common source S up (0.815 to 1.036 V), and S still falls during the next word-line pulse,
       pulling both bitlines about 3.7 mV (about 0.3 mV differential).
     - low
     - None in the circuit (common mode; the precharge residue itself is 0.25 mV, inside its 0.5 mV budget);
       the model carries each write history's bitline level and capacitance.
     - model bench (benches/model.py, four capacitance decks after writes).
     - Modelled: count-1 error 5.4 -> 1.9 mV (working run).
   * - M2
     - The step deck's 50 ps largest time step reads the bitlines 0.8 (count 0) to 1.3 mV (count 16) low
       against 5 ps.
     - low
     - None yet: the step row's margins (16.7 mV against 10 mV) are far larger; the model bench compares
       against it as it stands.
     - scratch runs of the step deck at 50, 5 and 2 ps.
     - Open (pending: macsum:spec:model_agreement).
   * - M3
     - Constant rows fed by tie cells get a word-line pulse about 2 % shorter (418 against 427 ps) than rows
       driven by a kit inverter, as the logic drives them.
     - low
     - None: the step, decide and column decks drive changing rows through kit inverters.
     - model bench scratch runs.
     - Noted.
   * - M4
     - With no row fired the bitlines sit 14 to 23 mV above VDD at sense time (precharge release and the
       sense amplifier's kick); 16 rising word lines lift them by up to 150 mV during the pulse.
     - low
     - None: common mode on both columns; the model's dv0 carries it.
     - model bench (dv0 parameters).
     - Modelled.

CI time
-------

From the clean-clone CI run of ``.ci/run`` on commit 4629b3f (2026-12-25, 8 cores, ``signoff run`` with its
default workers; 93 minutes in all, against the plan's 45 and CI's 120): each run's time from its run folder's
first file to its last. ``signoff run`` on signoff/macsum.toml took 84.4 minutes (74.0 of them its spec check,
10.4 its three planted faults), signoff/precharge.toml 0.8 and signoff/sense_amp.toml 6.0; the steps before them
took about 2 minutes. Each run is one ngspice thread except the yield bench (up to 4 processes at once, about
28 CPU-minutes), the model bench (two at once, about 19 CPU-minutes) and the flow (2 cores), where the last
column is the run's wall time. The CI run of 0f9b1e6 took 100 minutes beside a helper's simulations on 3 cores.
The open item stands in signoff/pending (budget_ci).

.. list-table::
   :header-rows: 1

   * - configuration, bench
     - runs
     - time a run
     - CPU-minutes, all runs
   * - macsum, offset (extracted sense amplifier)
     - 5 corners + 40 samples at ss_hot
     - 3.9 to 6.3 min
     - 201.2
   * - macsum, decide (full deck at the corners, short deck for the samples)
     - 5 corners + 40 samples at ss_hot
     - 2.2 to 7.4 min
     - 140.0
   * - macsum, column (extracted sense amplifier and precharge)
     - 5 corners
     - 11.1 to 12.3 min
     - 58.3
   * - macsum, step
     - 5 corners
     - 2.9 to 4.0 min
     - 17.7
   * - macsum, yield (model, its block simulations under mismatch)
     - ss_hot
     - 22.1 min
     - 22.1
   * - macsum, model (block simulations and the step deck)
     - tt
     - 13.0 min
     - 13.0
   * - macsum, energy (nine runs in one deck)
     - tt
     - 5.6 min
     - 5.6
   * - macsum, flow (OpenROAD, 2 cores)
     - once
     - 1.8 min
     - 1.8
   * - macsum, logic (Icarus)
     - once
     - 0.3 min
     - 0.3
   * - sense_amp, offset
     - 5 corners
     - 5.0 to 6.0 min
     - 27.8
   * - precharge, cycle
     - 5 corners
     - 0.6 to 0.7 min
     - 3.2
   * - macsum, bias, cycle, disturb
     - 5, 5, 5 runs
     - 0.1 to 1.1 min
     - 9.1

Added since the CI run of d3b5aa9 (64.5 minutes): the model, yield, logic and flow benches, the energy bench's
nine runs, and two planted faults (long_access_blb reruns the step bench at the five corners).
