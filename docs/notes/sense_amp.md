# sense_amp: design notes (first cut, schematic)

Block: `cells/sense_amp.sp` (hand-written). Bench: `benches/offset.py` (signoff command bench), tests in
`tests/test_offset.py`. Every figure below is from the schematic (kit devices with junction areas, estimated wire
loads of 0.3 to 0.5 fF on the inner nodes), ngspice 45, one thread. Nothing here is extracted.

## Topology

- Input select: four transmission gates of one size (NMOS 1u/0.13u, PMOS 2u/0.13u). GP (pair gate, P side) gets an
  always-on gate from INP and an always-off gate whose far side is VDD; GN gets the INR gate (on for RD = 0) and
  the INB gate (on for RD = 1). Each gate node sees one on and one off gate; each bitline sees one gate. RD's
  complement comes from an inverter inside.
- StrongARM latch: NMOS pair 10u/0.2u (10 fingers) on a tail switch 0.4u/0.3u; latch NMOS 1.5u/0.5u, latch PMOS
  0.7u/0.2u; four reset PMOS (0.5u) precharge XP, XN, OP, ON to VDD while SAE is low.
- Trim: per bit and side one NMOS gate capacitor of 2^k fingers of 0.15u/0.13u, gate on the integration node,
  source and drain driven by an inverter (driven low: channel inverted, about 0.30 fF a finger; driven high:
  about 0.19 fF). Bit k's P-side device is driven by not Tk, its N-side device by Tk (two inverters in series, so
  both sides are driven by equal devices). One always-off unit on P and one always-on unit on N make code 32 load
  both sides with 32 inverted units. Higher code = more capacitance on XP = DEC = 1 with equal inputs (checked:
  the offset grows with the code at every corner, table below).
- Output: OP and ON each drive an inverter and a second inverter; a NAND SR latch holds DEC (ON low sets DEC = 1,
  OP low clears it). DEC = 1 means INP below INN.

## The offset bench (what it does)

One ngspice process per run (`ngspice -p`, commands through a pipe), so one mismatch draw serves every
simulation of the sample. Inputs: ideal PWL source, 3 kOhm, 30 fF (`cparasitic`) on INP, INR and INB (INB fed
like INR); both start at VDD and move to their levels in 100 ps, SAE rises 0.8 ns later through a kit buffer
(sg13g2_buf_2); DEC drives a kit sg13g2_buf_1; RD and T lines through 1 kOhm. One transient per decision; DEC is
read 4 ns after SAE and must agree with OP/ON (a latch still resolving gets one 10 ns look, then the sign of
ON - OP; a latch that never evaluated fails the run). Offset = the input difference vd = V(INP) - V(INN) where DEC
turns from 1 to 0, by 12 halvings of -64..+64 mV (0.031 mV; a search stuck at a window end fails); residuals try
-16..+16 mV in 10 halvings first. The higher input sits at the count's level, VDD - n x step, with
step = min(30 mV, 0.45 VDD / 16) (28.1 mV at 1.0 V, 30 mV at 1.2 and 1.32 V): the largest step the column's
budget allows, so the common modes go as low as the column can put them. SAR exactly as the logic: from code 0,
MSB first, set bit k, decide with both inputs at VDD, clear the bit if DEC = 1. Every transient's plots are
destroyed after reading, so a failed run cannot hand back an old value.

Extra figures: `lsb_mv` = (off(63) - off(0)) / 63; `t_decide_ps` = SAE at the pin (50 %) to DEC (50 %), the slower
of a rising and a falling DEC edge, inputs 5 mV either side of the trimmed offset (count 0), `t_decide_count15_ps`
the same at count 15; `energy_fj` = charge drawn from the sense amplifier's own supply over one whole cycle
(evaluation and reset, the middle of three decisions) times VDD: it includes the trim and output inverters and
excludes the SAE buffer and the input sources. `drift_residual_mv`: after the SAR at the run's temperature and
supply, `option temp` (no reset; the mismatch draw stays) to the other temperature end (both ends for 27 C), then
the supply sources altered to the other supply end (both for 1.2 V), residual at counts 0 and 15; the worst.
If the latch cannot decide there, the run prints `drift_measured = 0` and says why on stderr.

Run time: 146 to 186 decisions, about 2 minutes a run (one core).

## Figures (schematic, nominal devices)

Command: `signoff sim signoff/macsum.toml offset --corner CORNER --samples 0 -j 2` (from /work/main).

| corner | pretrim mV | range mV | LSB mV | reach ratio | code | residual mV | t_decide ps (count 0 / 15) | energy fJ | drift mV |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | -0.30 | 23.0 | 0.73 | 0.67 | 32 | 0.30 | 997 / 970 | 139.5 | 0.42 |
| ss_hot 1.0 V 85 C | -0.02 | 15.5 | 0.50 | 0.63 | 32 | 0.08 | 1892 / 2203 | 87.7 | 0.27 |
| sf_cold 1.0 V -20 C | 0.05 | 14.1 | 0.45 | 0.35 | 31 | 0.42 | 1405 / 1845 | 87.0 | 0.36 |
| ff_cold 1.32 V -20 C | -0.70 | 27.5 | 0.88 | 0.77 | 32 | 0.70 | 677 / 633 | 182.7 | 1.08 |
| fs_cold 1.32 V -20 C | -0.39 | 26.7 | 0.85 | 0.72 | 32 | 0.39 | 768 / 716 | 174.1 | 0.64 |

Mismatch, 40 samples at ss_hot: see the section at the end.

Against the targets: LSB <= 1.25 mV at sf_cold: met (0.45 mV), and <= 0.4 mV nowhere met (0.45 to 0.88 mV).
Reach at count 16 within 15 % of count 0: NOT met anywhere (0.35 to 0.77). Energy <= 60 fJ at 1.2 V tt: NOT met
(139.5 fJ). Decision well under 1.5 ns at ss 1.0 V 85 C: NOT met (1.9 ns at count 0, 2.2 ns at count 15).
Input noise: not estimated (no .noise run).

gm/ID of the pair at the start of integration (scratch DC deck of pair and tail alone, integration nodes held at
VDD, 1 mV differential; not committed): 13.3 (ff_cold) to 19.7 (ss 1.0 V -20 C) /V at common mode VDD, 14.6 to
26.7 /V at VDD - 0.45 V, over tt, ss_hot, ff_cold, sf_cold, fs_cold, ss 1.0 V -20 C and ff 1.0 V 85 C. The >= 12 /V
target holds there; it did not give the reach ratio it was meant to give (failure 5).

## Design failures met (cause, fix)

1. SR latch load depended on the held DEC. OP and ON drove the NAND inputs directly; with DEC = 1 the NAND on OP
   had its series device on and OP saw the inverted channel. Seen: -3.3 mV systematic offset at tt with no
   mismatch, and in three back-to-back decisions the third repeated DEC = 1 with INP 1.7 mV above INN. Fix: each
   of OP, ON drives an inverter that is in the same state at every SAE rise; a second inverter feeds the NAND
   latch. Systematic offset after the fix: -0.02 to -0.70 mV over the corners.
2. Input gates too small for 1.0 V. 0.3u/0.3u transmission gates are 170 kOhm (ss 85 C) to 980 kOhm (ss -20 C) at
   0.55 V (both devices near threshold). GP lagged the bitline and the pair's kickback held it 150 to 250 mV low;
   at count 16, ss 1.0 V 85 C, the latch had not evaluated 6 ns after SAE. Fix: NMOS 1u, PMOS 2u (20 kOhm at 0.55 V
   ss 85 C, still 81 kOhm at ss -20 C). The kickback itself (about 100 mV common-mode on a 30 fF bitline, from the
   tail node's fall through the pair's gate capacitance and the integration nodes through its overlap) is not
   fixed: the column has to allow for it.
3. Latch NMOS offset hardly divided at common mode VDD, 1.0 V. With a strong tail (0.8u) the integration nodes
   fell below the pair's saturation edge (GP - Vth, about 0.55 V) before the latch NMOS, whose threshold the body
   effect raises, pulled OP/ON down: the XP - XN difference the pair had built (7 mV for a 1 mV input at 0.1 ns)
   fell back to 0.3 mV before OP/ON moved. Mismatch of XM3/XM4 alone (10 samples, ss 1.0 V 85 C): 11.6 mV input-
   referred at count 0 against 1.3 mV at count 15, and the offset moved by 5 to 6 mV sigma between the two common
   modes. Tried: latch NMOS 1u/0.13u (17 mV), 2u and 3u/0.13u (worse), 1.5u/0.3u (6.8 mV), 1.5u/0.5u (6.0 mV),
   2u/1u (5.5 mV, 2.3 ns at tt); tail 0.8u/0.3u, 0.4u/0.3u, 0.3u/0.3u, 0.3u/0.5u. Kept: latch NMOS 1.5u/0.5u (the
   kit's lv device has its lowest threshold at long channel) and tail 0.4u/0.3u: 8 samples gave sigma 3.4 mV at
   count 0 and 3.9 mV sigma for the change from count 0 to count 15 (0.3u/0.5u tail: 2.4 mV, but 2.5 ns decisions).
   Not solved: a common-mode dependent offset of that size is more than the residual row allows.
4. Slow decisions. First cut (6u/0.3u pair, tail 0.5u/0.3u): the pair ran at gm/ID 10.5 /V at tt and a 2 mV input
   took about 1.4 ns at tt. With an 8u/0.3u pair on a 0.4u/0.3u tail: 0.9 ns at tt (5 mV), and 1.66 ns (count 0)
   and 2.0 ns (count 16) at ss 1.0 V 85 C. Decision time is set by the integration nodes' 20 fF against the pair
   current, and at 1.0 V by Vth(n) + Vth(p) close to VDD. A stronger tail (0.8u) split OP/ON 0.98 ns after SAE at
   ss_hot, count 0, but brought failure 3. Kept 1.9 ns (ss_hot, count 0): not fixed.
5. Reach ratio (trim effect at count 16 over count 0) 0.35 to 0.77. The integration-node trim refers to the input
   as (dC/C)(I/gm) over the integration, and at low common mode the pair current falls (the tail leaves
   saturation, the kickback lowers the gates). An ideal linear 3.5 fF on XP (scratch run, sf 1.0 V -20 C) moved
   the offset by 8.5 mV at count 0 and 3.4 mV at count 16 (0.41), so the MOS trim devices are not the cause; the
   static gm/ID ratio (0.76 there) understates it. Not fixed. The plan's named alternative (trim referred at the
   inputs, by charge injection) or a latch whose integration current does not depend on common mode would be the
   next tries.
6. Energy 139.5 fJ at 1.2 V tt against 60 fJ. Capacitances at reset (ac, scratch deck): XP and XN 20.3 fF each,
   tail node 10.6 fF, OP/ON 7.5 fF. The trim as specified (one device per bit and side, minimum finger as unit)
   puts 64 units on each side, 32 inverted (0.30 fF) and 32 off (0.19 fF): 15.7 fF a side, so the two
   integration nodes alone cost about 2 x 20 fF x (1.2 V)^2 = 58 fJ. Not fixed; cutting the tail once DEC is set
   (the integration nodes would stop near 0.3 V instead of 0 V) would save an estimated 20 to 25 %.

## Bench problems met

- Decisions at the trip point (the last steps of the search) stay metastable for nanoseconds: the first bench
  raised "latch undecided". Now one longer look, then the sign of ON - OP.
- ngspice prints the initial transient solution on every `tran`; `option noinit` cut the run time by 20 %.
  Time step 10 ps: against 5 ps the offsets moved by at most 0.03 mV (20 ps: 0.15 mV), at half the run time.
- Parallel scratch runs shared a work folder and overwrote each other's decks (two identical results); every
  run now has its own folder.

## Mismatch: 40 samples at ss_hot

(filled in below when the run finished)
