# Design notes: failures met, their cause and fix

Each entry names the run that showed it. "Scratch run" means a plain ngspice deck run while designing (schematic,
not kept); the benches in benches/ are the runs that count.

## Bitline step 2.5 times too large, and measured wrongly small
- Seen: scratch runs of the column with a 4 fF MIM capacitor on the timing block's replica node; the step read
  at the SAE rising edge was 13 mV at ff_cold and 25 mV at ss_hot, inverted from what the tracking predicts.
- Cause: two faults at once. SAE rose while the word lines were still high (SAE came two inverters after the
  replica node's buffer, the word lines fall through WLEN's driver and the row's NAND and inverter), so the
  bitlines were read mid-discharge; read after the word lines fell, the step was about 50 mV, since the replica
  node's 4 fF MIM made the pulse 0.3 to 1.1 ns long.
- Fix: six inverters between the replica node's buffer and SAE; the MIM on the replica node removed (its own
  load of about 3 fF remains). Steps then 17 to 26 mV at count 1 over the five corners (scratch runs).

## Transient operating point failed at random
- Seen: one of five otherwise identical scratch runs of the column (count 2 at tt) stopped with 'Transient op
  failed, timestep too small' after gmin and source stepping failed.
- Cause: the operating point of about 450 MOS devices with cross-coupled cells and .ic on their nodes.
- Fix: `.option rshunt=1e12` (1 pA per volt from every node to ground, below the cells' own leakage) in
  [spice] options; the run then converged.

## Simulations ten times slower than needed
- Seen: a 7 ns scratch column run took 22 s.
- Cause: `tran 2p 7n` also caps ngspice's largest time step at 2 ps.
- Fix: benches give a step of 50 ps (the limit of the largest step); the run took 4.4 s, with the same bitline
  voltages within 0.1 mV.

## Writes did not flip the cells (bitcell, write_driver)
- Seen: scratch column runs: with NMOS-only write drivers and a 0.15/3 um cell pull-up, a single write took
  2.2 ns at tt and 3.9 ns at ss 1.0 V 85 C, and sixteen reference rows written at once did not flip in 10 ns at
  ss 1.0 V 85 C.
- Cause: the high bitline floated during the write and the written cells discharged it; the long pull-up
  loaded the opposite node.
- Fix: complementary write drivers (the high side held at VDD through a 1 um PMOS stack) and a 0.15/1 um
  pull-up: 2.2 ns at ss 1.0 V 85 C (cells/write_driver.sp, cells/bitcell.sp).

## Word-line pulse could not be made short (timing)
- Seen: scratch run at tt: with a replica of the cell's 0.15/3 um access device on the replica node N, N was
  pumped up to about 2 V at turn-on and the pulse stayed above 0.4 ns however many replicas were added.
- Cause: the 3 um device's channel charge is large against its current (a transit time of about 0.5 ns).
- Fix: a 0.15/1.5 um replica: steps of 21 to 30 mV over the five corners, t_WL 0.2 ns (ff_cold) to 0.57 ns
  (ss_hot) in scratch runs. Two enable placements failed first: an enable device above the replica shared its
  junction charge with N and took N half-way down in 80 ps; enables on the replicas' gates gave slow edges and
  made the pulse longer as replicas were added. The enable is one device below the replicas.

## Sense enable rose before the word lines (timing)
- Seen: scratch run at tt: with SAE made from the replica node and the dummy word line alone, SAE rose before
  the word lines when the pulse was short.
- Fix: an SR latch (ARM) set once the dummy word line has risen and reset while CLK is low; SAE = ARM and not
  the dummy word line, in a compute only.

## Word lines fell late at ss 1.0 V 85 C (wl_driver)
- Seen: scratch run: with a 0.15 um NAND PMOS the word line fell 0.3 ns after WLEN, as late as PRE_B fell.
- Fix: NAND PMOS 0.3 um; and PRE_B falls only once the dummy row's word line (the row driver's copy, loaded like
  a word line) is low again (PRE_B = CK or WLDD), so precharge cannot race an open word line.

## Write pulse against the cells' write time (timing)
- Seen: scratch runs: the write replica without a pull-up copy gave a pulse 1.4 times too short at ff 1.32 V
  -20 C against the cells' write time; the cells' write takes 2.6 ns at ss 1.0 V 85 C and 1.4 ns at ff 1.32 V
  -20 C (ratio 1.8), no replica tried tracked better than a ratio of 3.
- Fix: the write replica node has two access copies against one pull-up copy and a 30 fF MIM; at 1.0 V its
  end falls after CLK fall for the benches' 8 ns clock, and CLK fall ends the pulse (WLEN's last stage gated by
  CKB). Open: the write pulse at 1.0 V is set by the clock, not by tracking.

## Energy per operation twice the row (energy bench, attempt 1 of 3)
- Seen: `signoff sim signoff/macsum.toml energy --corner tt` (schematic): e_op 0.951 pJ against 0.5 pJ; word
  lines 450 fJ, timing 343 fJ, sense amplifier 92 fJ, precharge 66 fJ.
- Cause: word lines priced by the access area that matching needs (0.45 um2 gates, 32 rows fired), and timing
  drivers sized for edges (PRE_B, WLEN into 33 NAND inputs, WE) far above the 50 fJ budget.
- Not fixed yet. Next attempt: timing drivers and chains resized against their loads; the word-line energy
  against matching is the main tension the plan names.

## Energy per operation twice the row (energy bench, attempts 2 and 3 of 3)
- Seen before: 1.152 pJ at tt in the CI run of d3b5aa9 (word lines 449 fJ, timing 359 fJ, sense amplifier
  239 fJ, precharge 104 fJ), after the sense amplifier's redesign and the longer pulse.
- Where timing's charge goes: a working run with the timing block's supply split by group (zero-volt sources in a
  scratch copy of cells/timing.sp, energy bench, tt, worst cycle) gave the WLEN driver and its NAND3 147 fJ,
  SAE's latch and driver 62 fJ, the clock inverters 54 fJ, the dummy row 36 fJ, PRE_B's gate 36 fJ, the replicas,
  enables and sensing inverters 23 fJ and the write-enable NOR 0.1 fJ. The write replica and WE path are
  already quiet in a compute (their gates add about 15 fJ on CKB and WN2, an estimate from their widths).
- Attempt 2: WLEN's last stage cut to its load (PMOS pair 6u -> 4u, NMOS 2u -> 1.4u, the stage before
  1u/2u -> 0.7u/1.4u) and WLEN's fan-out made lighter (each row driver's EN PMOS 0.3u -> 0.15u): 1.110 pJ
  (the energy bench as it was then, working run).
- Attempt 3: the row driver's inverter 0.3u/0.6u -> 0.22u/0.44u (the NAND node), and the dummy row in timing
  given the row driver's new sizes, so SAE and PRE_B still wait for the slowest word line: 1.091 pJ worst,
  0.852 pJ averaged over random weights, inputs and thresholds (energy bench with nine runs, tt, working run;
  the same bench gives 1.171 and 0.910 pJ on the cells before attempt 2). Word lines 426 fJ, timing 322 fJ,
  sense amplifier 239 fJ, precharge 103 fJ. Kept: smallest step at ss_hot 16.74 -> 16.96 mV, at sf_cold
  17.37 -> 17.36 mV; largest step at ff_cold up 0.4 mV; cycle at ss_hot 8.50 -> 8.65 ns; disturb 0 at the five
  corners; decide at ss_hot 0 wrong (least margin 10.91 mV); 0 wrong in mismatch samples 1, 2, 11, 39 and 40
  (the four least margins of the last CI run, samples 1, 11, 39 and 40: 4.85, 4.64, 5.44, 5.73 mV; now 5.58,
  4.81, 5.84, 5.63 mV); column at ss_hot 0 errors (working runs, extracted sense amplifier and precharge;
  the other 35 samples run in CI).
- Floor, summed over every branch (a hand estimate from node capacitances at 1.2 V, not a run): word lines
  32 rows x (two access gates of 0.45 um2, about 4.4 fF, and 1 fF of wire) = 249 fJ; the bitline restore
  after S = 16 and T = 15 (86 fF over about 0.71 V in all) = 74 fJ; the sense amplifier's integrating nodes with
  their trim loads, latch and bias at an 8 ns cycle, about 130 fJ; timing's fixed loads (WLEN 45 fF, PRE_B
  17.5 fF, SAE 10.5 fF, the dummy row and replica) about 125 fJ: about 580 fJ against 500 fJ before any
  driver. The access area is what cell matching needs: sigma(I)/I of the read stack is 3.09 % at sf_cold
  (budget 3 %, design tables) and goes as 1/sqrt(area), so halving the gates to halve the word lines' floor
  would give about 4.4 %.
- Out of reach: the row stays in signoff/pending with its best figure, 1.091 pJ (1.152 pJ in the last CI run
  before these attempts); attempts 1 to 3 are the three recorded here. What could still move it is the
  architecture, not the sizes: a first stage that stops once DEC is set and a bias gated with SAE (the
  sense amplifier is drawn and its rows rest on it), or a lower word-line level (a second supply).

## CI time of the whole-column benches (column, decide)
- Seen: `signoff sim signoff/macsum.toml column --corner tt` 25 min 22 s and `... decide --corner tt
  --samples 0` 21 min 7 s (one thread each). The 40-sample decide row alone would then need about 14 CPU-hours.
- Cause: with an XSPICE device in the deck (the d_cosim logic), ngspice cuts trtol from 7 to 1 ("Reducing trtol
  to 1 for xspice 'A' devices"), and the configuration's reltol of 1e-4 (there for the offset bench's 0.03 mV
  searches) applied too.
- Fix: the two d_cosim decks set reltol 1e-3 and `set xtrtol=7` (the trtol of every bench without logic).
  Scratch copies of the decide deck at tt, run to 180 ns (the first decision): reltol 1e-4 / trtol 1 took 6 min
  7 s, margin 18.15 mV; 1e-4 / 7 took 3 min 55 s, 18.27 mV; 1e-3 / 1 took 3 min 20 s, 18.20 mV; 1e-3 / 7 took
  2 min 17 s, 18.65 mV (bitline levels 1.3 to 1.7 mV lower, their difference 0.5 mV larger).
- Whole runs after the fix (`signoff sim signoff/macsum.toml decide --samples 0 --corner tt,ss_hot,ff_cold,sf_cold,fs_cold`,
  eight runs sharing the 8 cores): decide 6.9 to 7.4 min a run, column 7.8 to 9.1 min. At tt the 30 decisions'
  bitline differences moved by -0.54 to +0.74 mV against the 1e-4 / trtol 1 run, and the least margin from 17.47
  to 17.91 mV; no decision changed.

## Cycle bench read 53 ns at sf_cold (bench fault, fixed)
- Seen: `signoff sim signoff/macsum.toml cycle --corner ss_hot,ff_cold,sf_cold,fs_cold`: t_cycle 53.3 ns at
  sf_cold 1.0 V; DEC's first rise was found 26.6 ns after its CLK rise.
- Cause: the lead-in cycle computed count 0 against count 0, a tie that the specification leaves undefined;
  at sf_cold the latch resolved it to DEC = 1, so cycle 1 (count 16 against 0, DEC = 1) did not move DEC and
  the measure found the rise two cycles later.
- Fix: the lead-in computes count 0 against 16 (DEC = 0), and each DEC edge is looked for only between 0.2
  periods before its CLK rise and that CLK fall, so a missing edge voids the run instead of reading a later
  one. Then (working run, all five corners at 1.0 V): 4.13 ns (ff_cold) to 7.29 ns (ss_hot).

## Residual offset over common mode (sense_amp, attempt 1 of 3)
- Seen: `signoff sim signoff/macsum.toml decide offset --corner ss_hot --samples 40 -j 6` (schematic): residual
  0.42 to 5.67 mV after the SAR trim, 21 of 40 samples above the 3 mV row; the code kept from the other
  temperature end leaves 1.33 to 13.08 mV; the trim's reach at count 16 is 0.35 to 0.77 of that at count 0.
- Cause: the offset of the StrongARM's latch NMOS is divided by the pair's gain only while the integration nodes
  stay above the pair's saturation edge, so it changes with the bitline common mode (count 0 against count 15);
  the integration-node trim refers to the input through I/gm, which moves with common mode and temperature.
- Tried in this attempt (doc/sense_amp.md, items 3 and 5): latch NMOS 1u/0.13u to 2u/1u and tails
  0.3u to 0.8u; kept 1.5u/0.5u on a 0.4u/0.3u tail. Not fixed. Next attempt: a trim referred at the inputs
  (charge injection on INP/INN), or a latch whose integration current does not depend on common mode.

## Residual offset over common mode (sense_amp, attempt 2 of 3)
- Built: a first stage that integrates at a fixed current. The tail switch became a current source (NMOS,
  L = 0.5u, gate at a bias VB) with a wide SAE switch between it and the pair's source; VB from a long PMOS with
  its gate at VSS into a diode-connected unit of the tail; the trim unit a PMOS switch in series with an NMOS
  gate capacitor (0.15u/0.3u), so that its off state nearly vanishes.
- Seen (scratch runs of the offset bench on the schematic, nominal devices, ss_hot, sf_cold and tt):
  - with the pair's source left floating in reset, S rose to about VDD - Vth; at SAE the 35 uA tail first had
    to pull it down, and the decision took 2.7 ns at ss_hot; a floating bitline fell 70 to 165 mV at count 0
    as the pair's channel charge was drawn from it;
  - the trim step was 2.5 mV at ss_hot and 3.4 mV at tt (range from mid code 80 mV), against 1.0 mV;
  - the code kept after the supply moved to its other end left 3.8 mV (drift_vdd_mv), since the bias current
    followed the supply (finding R7 of the sense amplifier's review).
- Cause: a capacitor behind a switch is about 0.9 fF switched, three times the unit that an LSB of 1 mV allows
  on about 25 fF a side; a bias from a device against a rail moves with the supply; S has no path to its working
  level while the tail is off.
- Fix (attempt 3): a constant-gm bias; a trickle of about half a bias unit from S, so S rests near its level; the
  unit reduced to the switch alone (its channel is the capacitor).

## Residual offset over common mode (sense_amp, attempt 3 of 3)
- Built (cells/sense_amp.sp): constant-gm bias (K = 8, rhigh 0.5u x 24u, about 1 uA) with start-up; tail
  current source 32u/0.5u (43 bias units, 31 to 61 uA over the corners) under a 4u SAE switch; trickle 0.4u;
  pair 16u/0.18u (2.9 um2); trim unit a minimum PMOS switch to a floating diffusion; input gates 3u/6u (from
  1u/2u, after the runs below).
- Tried on the way (scratch runs of the offset bench, ss_hot, sf_cold, tt): pair 8u/0.35u, 12u/0.25u,
  10u/0.15u, 16u/0.13u and 16u/0.18u; tail 24u to 96u; latch NMOS 2u/1u. The pair's shape set the reach
  ratio at ss_hot (0.68 for 10u/0.15u, 0.86 for 12u/0.25u, 0.94 for 16u/0.18u); 16u/0.13u decided fastest at
  count 0 (1.47 ns) but slowest at count 15 (2.29 ns). The inputs held by their sources instead of floating gave
  the same reach ratio at tt (0.64 against 0.65), so kickback is not its cause.
- Seen (`signoff sim signoff/macsum.toml offset --samples 0`, five corners, schematic, final netlist): residual
  0.20 to 1.14 mV; LSB 0.70 to 1.08 mV (0.80 mV at ss_hot); reach from mid code 22.1 mV (sf_cold) to 33.7 mV;
  drift 0.80 to 1.80 mV; recalibration bound 0.23 to 1.20 mV. The reach ratio is 0.55 (sf_cold) to 0.76
  (ff_cold), 0.64 at ss_hot, against 0.85: NOT met. (With 1u/2u input gates it was 0.94 at ss_hot, 0.49 at
  sf_cold.)
- Cause of the reach ratio that remains: at count 0 the pair's gate sits at VDD, so its drain reaches the
  saturation edge (VDD - Vth) at about the latch NMOS's trip point, and in the last part of integration its gain
  falls; an imbalance of the nodes is then referred to the input through a smaller gain, so the trim reaches
  further at count 0 than at count 16. At sf_cold and ss 1.0 V -20 C the count-16 common mode (0.55 V, the
  bench's 0.45 VDD swing) leaves the tail source 50 to 90 mV, under its saturation voltage, so the current
  falls there as well (finding R1).
- Seen in 40 samples at ss_hot (`signoff sim signoff/macsum.toml offset --corner ss_hot --samples 40`,
  schematic): pre-trim sigma 6.07 mV; residual 0.64 to 6.52 mV, 12 samples above 3 mV (first cut: 21); code kept
  after -10 K and +5 % supply 0.64 to 6.92 mV (10 above 3 mV). Faults put one at a time into nominal devices
  (doc/sense_amp.md) show what moves the residual with common mode: one latch NMOS's threshold, the input gates'
  resistance against the pair's kick at SAE, and the trim's reach near mid code falling with common mode.
- Left: residual_offset, trim_reach, trim_drift_mismatch, trim_recal and the goal trim_cover_sigmas (3.63
  against 4) stand in signoff/pending with these figures after the third attempt. What the next design would
  change: a calibration at a common mode inside the operating range (the column would need matched rows to fire
  in both columns), or a first stage whose gain does not fall at the top common mode (input level shift or a
  PMOS pair beside the NMOS one), and input gates that isolate the bitlines at SAE.

## Sense amplifier layout: couplings and parasitics (layout/draw.py)
Each was seen on the netlist that signoff extracted from an earlier draft (`signoff extract`, C only) and fixed:
- XP and XN tracks 0.42 um apart coupled 4.5 fF to each other; now 1.2 um apart.
- The SAE bar coupled 1.1 fF into GN only; a VSS shield now runs between them.
- Compressed trim rows put each X bar beside the previous row's Y bar (2.2 fF, uneven); VDD shield lines 0.5 um
  away now separate them.
- GN ran beside the RD and RDB tracks in the input select; GP and GN now share one track.
- A gate bar with several contacts on one pad would have shorted straps passing between its pads; each contact
  now has its own pad.
- Still open on the drawn cell: wiring of 15.4 fF on each of XP and XN, 14 to 16 fF on GP and GN and 4 fF on OP
  and ON, against the schematic's estimates of 0.3 to 0.5 fF. On the extracted netlist (offset bench, nominal
  devices) the trim's reach from mid code falls from 22.1 to 15.6 mV at sf_cold and decisions at ss_hot take
  2.5 ns (count 0) and 2.7 ns (count 15), against 1.6 ns on the schematic; the systematic offset is +2.3 to
  +3.4 mV from GN's extra wiring and unequal gate-drain coupling of the two sides.

## The latch does not decide at ss 1.0 V -20 C on the extracted sense amplifier (crossing, open)
- Seen: `make crossings` (doc/crossings.md): the offset bench stops at count 16 (higher input 0.55 V), code 63:
  4 ns after SAE, OP 0.83 V and ON 0.80 V, the latch not evaluated; on the schematic an hour earlier the same
  crossing passed (residual 0.36 mV, cycle 7.58 ns).
- Cause: at 0.55 V common mode and -20 C the slow NMOS pair needs most of the input level as VGS, the tail
  source is in triode, and the extracted wiring (15 fF on each integration node, 14 to 16 fF on the pair's
  gates) slows integration further.
- Not mended in this round: listed in signoff/pending (crossings).

## Noise deck stopped at count 0 (benches/sa_noise.sp)
- Seen: `make sa-noise` stopped at count 0 at tt, sf_cold and fs_cold with 'timestep too small at node inp'.
- Cause: the 1 GH inductors that hold the inputs at their levels for .noise also held them through the
  transient that finds the operating point.
- Fix: 1 nH during the transient, 1 GH for the noise analysis; the cases that had run gave the same values.

## Drawn sense amplifier's offset +2 to +3 mV (layout/draw.py)
- Seen: offset bench on the extracted sense amplifier, nominal devices: pretrim +2.3 to +3.4 mV over the five
  corners against -0.6 to -1.3 mV on the schematic; the code kept at the other temperature end left 3.14 mV at
  ss_hot (trim_drift, 3 mV).
- Cause: OP's first inverter sat beside the bit-3 trim inverter (about 0.2 fF more fixed-level load on OP than
  on ON), and the GP/GN tie-off and SAE wiring was not mirrored (GN 1.5 fF more than GP, XP-GP coupling 0.93 fF
  against 0.64 fF for XN-GN). Edited copies of the extracted netlist found OP/ON the larger share.
- Fix: the GP gates' tie-offs routed like RD/RDB on matching tracks, shields on both sides of the pair's gate
  tracks, the SAE bars run past both sides, and a matched Metal3 stub on ON. Pretrim 0.55 to 0.95 mV and the
  drift 0.73 to 1.52 mV over the five corners (`signoff run signoff/sense_amp.toml`, extracted).

## Offset bench read a late decision as a fault (benches/offset.py)
- Seen: a working run on the extracted sense amplifier at ss_hot stopped with 'DEC = 1 disagrees with the latch
  outputs': at count 8, vd = -1.53 mV, OP and ON sat near 0.42 V until 4.3 ns after SAE and split in the last
  0.5 ns before the read; the output latch had not followed yet.
- Fix: a DEC that disagrees with OP and ON at the first look is taken as still resolving (the longer look
  follows); after the longer look it is still a fault. Tested in tests/test_offset.py.

## Wrong decisions in mismatch samples of the whole column (decide_mismatch, met in the CI run of d3b5aa9)
- Seen: the CI run of commit f8d87d1 (`.ci/run` on a clean clone, decide short deck, 40 mismatch samples at
  ss_hot, sense amplifier and precharge extracted): 3 samples of 40 decided wrong. Sample 10 (trim code 7):
  S = T + 1 read as 'not above' at T = 1, 8 and 15; sample 15 (code 63, the end of the trim): S = T - 1 read
  as 'above' at T = 8 and 15; sample 30 (code 18): S = T + 1 read as 'not above' at T = 8 and 15. At the five
  corners without mismatch the same run decided right (least margin 7.04 mV at ss_hot).
- Cause 1, the search: sample 10's run folder, rerun with its waveforms, showed SAR steps still unresolved
  when SAE fell (OP - ON -0.06 V at code 16, 11 mV from the final code): SAE is high about 2.3 ns at ss_hot
  with the 8 ns bench clock, and the extracted latch took longer in that sample. The output latch then kept the
  last DEC, so the search ended on code 7 (sample 10) or ran to 63 (sample 15), and every compute carried the
  code's error.
- Cause 2, the margin: in the short deck (x = all ones, 16 rows fired in each column) the bitline margin at
  SAE rise is about -15 / +5 mV for S = T -+ 1 at T = 1, -13 / +7.5 at T = 8 and -10.6 / +9.9 at T = 15
  (nominal devices, ss_hot; the short deck run by hand in a copy of a sample's run folder, extracted sense
  amplifier and precharge), against about -10.7 / +10.1 in the full deck: the S = T + 1 side has half a
  step, and with cell mismatch 2.6 mV. About 3 of the 5 mV at T = 1 come from the extracted sense amplifier:
  the off read gate's interleaved straps couple INB (BL_C, which falls one step for each fired zero cell) to
  GN by 2.14 fF, with no counterpart on GP (an edited copy of the extracted netlist with that capacitance
  mirrored onto GP gave -12.1 / +7.8 mV). The rest is not located.
- Fix: (1) the bias resistor XRB 12u instead of 24u (about twice the bias and tail current, cells/sense_amp.sp).
  With it alone (decide, 40 samples at ss_hot, working run, extracted sense amplifier and precharge), the
  same 40 samples (same mismatch draws) decided samples 10 and 15 right (codes 15 and 27);
  sample 30 still read S = T + 1 wrong at T = 8 and 15 (margins 3.5 mV; an offset source of +1.5 mV after
  calibration set it right). (2) A gate capacitor XCN on the replica node N (cells/timing.sp): the word-line
  pulse and the step grow about 1.5 times, the smallest step at ss_hot from 10.8 to 16.7 mV, at sf_cold
  17.4 mV (budget 15), the largest at fs_cold 29.5 mV (budget 30), swing 0.32 VDD at fs_cold (step bench,
  working runs, extracted sense amplifier and precharge; the CI run of d3b5aa9 gives the same and, at
  ff_cold, a largest step of 30.09 mV). With both: 0 wrong in 40 samples at ss_hot, least margin 4.64 mV, codes 14 to 44; 0 wrong
  at ss_hot without mismatch, least margin 10.81 mV (`signoff sim signoff/macsum.toml decide --corner ss_hot
  --samples 40`, working run, extracted sense amplifier and precharge). Adding XCN reorders the kit's
  mismatch draws, so these 40 samples are not the CI run's.
  XCN with XRB kept at 24u was not enough: of the first 7 samples of the same run, sample 3 decided one
  wrong and 5 ended the search on code 15 (001111, the pattern of unresolved steps); the run was stopped
  there.
- Cost, in the CI run of d3b5aa9 (extracted sense amplifier, 40 samples at ss_hot): the pre-trim sigma rose
  from 4.38 to 5.06 mV and the residual after the search from 0.23-3.64 mV (2 samples above 3 mV) to
  0.56-4.31 mV (7 above); the least reach from mid code is 17.5 mV at sf_cold (3.46 sigma). Energy at tt is
  1.152 pJ (sense amplifier 239 fJ, precharge 104 fJ). Those rows were open before and stay in
  signoff/pending with these figures. The decision at ss_hot, 5 mV beyond the offset, takes 1.98 ns (count 0)
  and 2.21 ns (count 15) on the extracted cell, against the 1.5 ns target.
- Tried and dropped: (a) the off gate on GP with its far side on INB instead of VDD, so that both pair gates
  see BL_C alike: on the schematic the off gates couple nothing (review B1), the drawn coupling is in the
  straps and a new INB track would add more (B10), and reads would lose 5 % of a stored 0's step (B2); the
  mirrored-capacitance run above is the measure of what a balanced draw of the select row would give, left
  for the layout's next round. (b) The tail source and switch twice as wide (XM0 64u, XMS 8u), against the
  headroom lost at count 16 with the doubled current (review B5): on the extracted sense amplifier the
  residual at ff_cold rose to 3.06 mV and the drift to 3.81 mV (rows 3 mV), the reach at sf_cold fell to 0.45
  (offset bench, five corners, working run); with the narrower tail kept, ff_cold gives 1.44 and 1.81 mV.

## Model: word-line pulse 5 % short in the parameter deck (benches/model.py, fixed)
- Seen: the first model bench deck (timing block, 32 word-line drivers, cells on held bitlines) gave t_wl =
  406 ps at tt, where the step deck's word lines were 427 to 428 ps wide (scratch runs, saved waveforms); the
  model's bitline at count 16 lay 31 mV above the transistors'.
- Cause: two fixture faults. The deck started with one clock edge, and the timing block's first pulse after
  t = 0 is about 1 % shorter than in a running clock; and the rows' inputs came from tie cells, whose weak
  output let the NAND's input bounce with its output as WLEN switched: 418 ps against 427 ps with the inputs
  from kit inverters, as the logic and the decks drive them (scratch runs, 16 rows fired).
- Fix: the parameter decks run two cycles of the step deck's 8 ns clock and read the second, and drive every
  row input from a kit inverter: t_wl 425 ps; the error at count 16 fell to 12.1 mV.

## Model against the transistors: 12.1 mV at count 16 (row model_agreement, open)
- Seen: model bench at tt (working run of 2026-12-25): the model's BLB_C and BLB_R at sense time lie 1.1 to
  1.5 mV above the step deck's at count 0, 4.9 to 5.5 mV at count 1, 12.1 mV at count 16.
- What the runs showed: on the step deck the first count is about 26 mV and the later ones 22 to 23 mV, while
  the model's are all about 22.5 mV. A clean column deck (scratch run at tt: five column copies, reference
  column at counts 0, 1, 2, 3 and 8 with its cells set by .ic, compute column idle, no write cycle, rows from kit
  inverters, second cycle of an 8 ns clock) shows no such first step: 22.5, 22.5, 22.4 mV, and the model meets it
  within 0.14, 0.43, 0.73, 0.96 and 2.33 mV at counts 0, 1, 2, 3 and 8 (about 1.3 % short a step). In the step
  deck every count from 1 on follows a write cycle and count 0 does not. A third scratch run (tt, three column
  copies, compute column firing all 16 rows with 0, 1 or 2 weights set to 1 by .ic, reference at counts 0, 1, 2,
  no write cycle) gave BLB_C 1.1909, 1.1689, 1.1469 V and BLB_R 1.2070, 1.1840, 1.1609 V: steps of 22.0 and
  23.0 mV from count 0 on, and the model within +0.4 to +1.2 mV of it; the step deck's counts 1 and 2 sit 4.3 to
  4.6 mV lower on both bitlines. The runs point at the write cycle: a compute cycle that follows one reads both
  bitlines about 4.5 mV lower at tt than one that follows none (nearly the same on both columns, so a decision moves little);
  the bitlines are within 0.2 mV of VDD at CLK rise in both cases, and the pulse is 0.2 % longer after a write
  (429.4 against 428.4 ps). Its cause is not found yet. The capacitance matrix does not depend on the injected
  charge (121.4 fF for BLB_C at 2 counts, 121.9 fF at 8), and cells on floating test bitlines of 122 fF gave the
  same bitlines as on held ones within 0.03 mV (scratch runs).
- Not mended in this round. Next: find what a write leaves in the following compute cycle (and whether the
  model should carry it); then the 1.3 % a step (the word lines lift the bitlines by up to 150 mV above VDD during
  the pulse, which the held cells of the parameter deck do not see).

## Model against the transistors, attempt 2: a write kicks the sense amplifier's common source (row model_agreement, open)
- Seen: model bench at tt, bl_error_mv = 12.17 (working run of 2026-12-25, sense amplifier and precharge
  extracted): the model's BLB_C and BLB_R about 4 mV too high from count 1 on, where every count follows a write.
- Runs (scratch, tt, the step deck cut after count 1, same kit and netlists): with the write cycle (DC = 1, DR =
  0) BLB_R at count 1 read 1.18057 V; with the same cycle as a write of DC = 0 (no BLB low) 1.18458 V; with DC =
  DR = 1 1.18397 V; with a compute instead of the write (the row's 1 set by .ic) 1.18331 V (50 ps step). At CLK
  rise the bitlines were 0.25 mV below VDD after the write and within 0.01 mV after the others: the precharge
  residue after a full-swing write is within the plan's 0.5 mV.
- Cause: the sense amplifier's input gate on the written side (GP for BLB_C) follows its bitline to ground and
  back to VDD at precharge; rising, it kicks the input pair's common source S from 0.815 V to 1.036 V (its level
  after a compute is 0.841 V), and the trickle device lets S down at about 35 mV/ns: 0.935 V at the next CLK
  rise and still falling through the word-line pulse, which pulls both gates, so both bitlines, down. With
  both BLB low in the write the two gates rise together and the kick is small. The write leaves the next compute
  a common-mode move of about -3.7 mV at tt (differential about 0.3 mV); it is not the precharge residue, and
  the plan has no budget for it.
- Fix (model and its extraction): the model keeps the history of the last operation (w0 after a compute or a
  write that pulls neither BLB low, w1 DC = 1, w2 DR = 1, w3 both) and a capacitance matrix and dv0 for each,
  measured by the capacitance deck with a write of that data in its first cycle (benches/model.py, four decks,
  two processes at a time). At tt: dv0 of BLB_C 18.10 mV (w0), 14.53 (w1), 14.54 (w2), 18.08 (w3); C(BLB_C)
  121.87, 121.54, 121.54, 121.88 fF. model/tb_counts.sv now starts with a compute cycle, as the step deck does.
- Figure: bl_error_mv = 7.69 at count 16 (`signoff sim signoff/macsum.toml model --corner tt`, working run of
  2026-12-25, 12.4 minutes, 19.3 CPU-minutes): BLB_C / BLB_R errors 1.48 / 1.23 mV at count 0, 1.89 / 1.25 at
  count 1, 4.04 / 3.69 at count 8, 7.69 / 7.55 at count 16. The row stays missed.
- What is left (scratch runs, tt): (1) the step deck's 50 ps time step reads the bitlines low against a 5 ps
  step by 0.76 to 0.80 mV at count 0, 0.62 to 0.64 at count 1, 1.09 (BLB_R) at count 8 and 1.29 at count 16; a 2 ps
  step moves them by 0.1 mV or less from 5 ps. The model's decks run at 5 ps. (2) With no write and a 5 ps step,
  the model still lies above the transistors by 0.43 mV at count 0, 2.27 at count 8 and 4.71 at count 16 on
  BLB_R (about 1.2 % short a step). The step deck's word lines are 435.1 ps wide at count 0 and 436.0 to 436.3
  ps at count 1, the parameter deck's 432.9 ps: the pulse depends on how many rows fire (WLEN's load grows with
  each fired NAND); the parameter deck with 16 rows fired instead of 30 gave 435.1 ps and 0.58 % more charge a
  cell. The column fires 16 + k rows at count k, so this moves counts 1 to 13 by up to about 0.5 mV and count 16
  hardly at all: it does not explain the 4.7 mV at count 16, whose cause is not found. The word lines
  lift the bitlines by up to 120 mV during the pulse; held 50, 100 and 150 mV above VDD a cell draws 0.26, 0.51
  and 0.74 % more charge than at VDD, which explains at most a few tenths of a per cent. The capacitance deck
  with 16 counts' charge out of BLB_C moved it 0.1 % less a count than with 8, and 2 counts out of BLB_R 0.5 %
  more: the capacitance hardly depends on the drop, and in the other direction. What is left points at the
  cells' charge in the column against the held-bitline deck. Not mended in this round.

## Model against the transistors, attempt 3: the sense amplifier's source follows the BLB pair's common mode (row model_agreement, open)
- Seen: model bench at tt, bl_error_mv = 7.69 (working run of 2026-12-25 on this branch before the change, 12.5
  minutes): the model's BLB_C and BLB_R 1.48 / 1.23 mV above the step deck's at count 0, 4.04 / 3.69 at count 8,
  7.69 / 7.54 at count 16, growing about 0.4 mV a count.
- Runs (scratch, tt, the capacitance deck's five column copies, history w0, 8 counts' charge = 21.4 fC a
  bitline): out of BLB_C alone, BLB_C fell 176.42 mV and BLB_R 9.71 mV; out of BLB_R alone, 176.57 and 9.71 mV;
  out of both in one copy, 188.72 mV on BLB_C and 188.86 mV on BLB_R, 1.4 % more than the sum of the two
  single copies (186.12, 186.27 mV). The input pair's common source S read 0.870 V at SAE rise in the reference
  copy, 0.837 V with one BLB drawn down and 0.770 V with both: S follows one input alone by about a fifth of
  its move and both inputs together by about half, so the pair's gate-source capacitance is bootstrapped for a
  common-mode move and not for a one-sided one. The capacitance deck drew charge out of one bitline at a time,
  so its matrix (by superposition) gave the BLB pair a common-mode capacitance 1.3 % too large in w0.
- Fix (extraction, benches/model.py): the four injected copies draw charge in patterns (PATTERNS): both BLB 8
  counts; BLB_C 9 and BLB_R 7 counts (the differential about the common mode, as near a decision); BL_C alone;
  BL_R alone. The response matrix is K = -M P^-1 (capacitance_matrix with the patterns), the model unchanged.
  Common-mode capacitance of BLB_C (c_00 + c_02) at tt: 113.85 fF in w0 (115.36 before), 114.75 fF in w1
  (115.05 before): after a write the kicked source sits high, the pair is further off and follows less.
- Figure: bl_error_mv = 6.75 at count 16 (`signoff sim signoff/macsum.toml model --corner tt`, working run of
  2026-12-25, 12.4 minutes, 19.4 CPU-minutes; sense amplifier and precharge extracted, the other leaves schematic).
  BLB_C / BLB_R errors (model - transistors, mV): 1.33 / 1.10 at count 0, 1.79 / 1.18 at 1, 2.61 / 2.14 at 4,
  3.54 / 3.22 at 8, 4.82 / 4.61 at 12, 6.75 / 6.63 at 16. The row stays missed.
- Ruled out (scratch runs, tt): the word lines' lift. The capacitance deck with 16 compute and 16 reference rows
  fired in the second cycle (cells storing 0 on the BLB side, so that only the word lines' coupling and the
  cells' loads are added) gave the BLB pair's common-mode capacitance 114.69 fF in w1 and 113.83 fF in w0,
  within 0.06 fF of the deck without rows. The charge's size: the same deck in w1 with 3, 8 and 16 counts' charge
  gave 114.79, 114.75 and 114.55 fF, 0.2 % over the range.
- What is left: counts 1 to 16 follow a write (history w1) and still lie about 0.34 mV a count high. A last
  scratch run (tt, the same five copies, history w1, rows fired in the second cycle only) put it on the cells'
  charge, not on the capacitance: 8 compute and 8 reference cells storing 1 drew BLB_C / BLB_R down 189.66 /
  189.82 mV, an ideal pulse of 8 times the parameter deck's charge (i_one 6.135 uA at 92 mV below VDD over
  432.9 ps, 21.25 fC) out of both BLB 186.10 / 186.25 mV: 1.9 % more, and BL_C and BL_R moved by the same ratio.
  About 0.6 % of it is the longer pulse with 16 rows fired instead of the parameter deck's 30 (attempt 2); the
  rest, about 1.3 %, is charge that a cell gives in the column and not on a held bitline, cause not found in this
  round (attempt 1 saw no such excess on plain 122 fF capacitors). Besides it, the step deck's 50 ps largest time step reads the bitlines 0.8 to
  1.3 mV low against 5 ps (attempt 2, scratch runs): part of every count's error is the bench's own.
