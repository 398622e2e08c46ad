# Sense amplifier

You find the block in `cells/sense_amp.sp` (hand-written) and its benches in `benches/offset.py` (offset, trim,
drift, decision time, energy; a signoff command bench, tests in `tests/test_offset.py`) and `benches/bias.sp`
(start-up of the bias). Every figure here is from the schematic (kit devices, estimated wire loads of 0.3 to
0.5 fF on the inner nodes), ngspice 45, one thread a run, unless it says "extracted".

## What it is

- Input select: four equal transmission gates (NMOS 3u, PMOS 6u). GP gets an always-on gate from INP and an
  always-off gate whose far side is VDD; GN gets INR (RD = 0) or INB (RD = 1). Each of GP, GN sees one on and
  one off gate, and each bitline one gate.
- First stage: NMOS pair 16u/0.18u on a tail current source (32u/0.5u, gate at VB) under a 4u SAE switch. The
  switch sits between the pair's source S and the source's drain, so the current source keeps its gate at VB
  through reset. A trickle device (0.4u/0.5u, gate at VB) keeps S near its working level while SAE is low.
- Bias: a constant-gm cell (a diode unit of the tail and eight units over a 0.5u x 12u rhigh resistor, a 1:1
  PMOS mirror) sets about 2 uA, nearly independent of the supply (24u and 1 uA until the decide_mismatch fix
  in doc/design_notes.md; the tables below are of the 24u cell); a start-up branch pulls the mirror on while
  VB is low and turns off once it is up. VB is decoupled by a 4u x 4u gate.
- Latch: cross-coupled NMOS 1.5u/0.5u from the integration nodes XP, XN; cross-coupled PMOS 0.7u/0.2u; four
  reset PMOS.
- Trim: six binary bits on XP and XN. The unit is a minimum PMOS switch from the integration node to a floating
  diffusion: conducting, the node sees its channel and the diffusion; off, only the junction and overlap. Bit k
  puts 2^k units on side P when Tk = 1 and on side N when 0, with one always-off unit on P and one always-on on
  N, so code 32 loads both sides alike and the total is the same at every code. Higher code: DEC = 1 more often
  (offset moves up), as the SAR in rtl/calib.sv assumes.
- Output: OP and ON each drive an inverter (in the same state at every SAE rise) and a second inverter into a
  NAND SR latch that holds DEC until the next decision.

## How you use it

SAE low resets it and lets the bitlines precharge; SAE high decides. DEC = 1 means INP was below INN. Keep the
trim code the logic found; search it again (raise `cal`) after a clock stop, a reset or a supply change, and let
the logic search every 2^CAL_EVERY cycles (rtl/notes.md). The bias runs whenever the supply is up and settles
from a supply ramp of 1 us or 10 us (bias bench).

## How you measure it

You run the offset bench at one corner with `signoff sim signoff/macsum.toml offset --corner tt`, and under
mismatch with `--samples 40`. One ngspice process a run (`ngspice -p`, commands through a pipe), so one mismatch
draw serves every simulation of the sample. Each decision is one transient: INP, INR and INB start at VDD, move to
their levels through 1 kOhm onto 86 fF (a bitline's capacitance), are cut loose from their sources 0.1 ns before
SAE rises through a kit buffer, and float through the decision, so the pair's kickback moves them as it moves a
bitline. The offset is the input difference where DEC flips, found by 12 halvings of -64..+64 mV. The higher input
sits at the count's level VDD - n x step, step = min(30 mV, 0.45 VDD / 16): the lowest common modes the column's
budget allows (0.55 V at count 16, 1.0 V). The SAR runs as the logic does, from code 0, MSB first, inputs at VDD.

Figures: pretrim_mv (mid code, count 0), range_mv (least reach from mid code), lsb_mv, reach_ratio (full range
at count 16 over count 0), code, residual_mv (worst of counts 0, 1, 8, 15 after the SAR), t_decide_ps and
t_decide_count15_ps (SAE to DEC, 5 mV beyond the trimmed offset), energy_fj (one whole cycle of the sense
amplifier's supply), drift_residual_mv (the code used at the other temperature and supply ends),
recal_residual_mv (the code kept after -10 K, or +10 K at the cold end, and after +5 % supply, or -5 % where
that leaves 1.0 to 1.32 V: the moves that recalibration bounds).

## Figures

Drawn and extracted (`signoff run signoff/sense_amp.toml`, SIGNOFF PASS: DRC 0, LVS 86 devices and 14 ports
matched, 1770 um2; offset bench on the netlist Magic extracted, C only, nominal devices, working run):

| corner | pretrim mV | reach from mid mV | LSB mV | reach ratio | code | residual mV | drift mV |
|---|---|---|---|---|---|---|---|
| tt | 0.92 | 22.4 | 0.71 | 0.73 | 29 | 1.02 | 1.17 |
| ss_hot | 0.95 | 18.4 | 0.59 | 0.74 | 29 | 0.67 | 1.05 |
| ff_cold | 0.89 | 23.8 | 0.76 | 0.76 | 29 | 1.14 | 1.52 |
| sf_cold | 0.55 | 15.7 | 0.50 | 0.65 | 30 | 0.55 | 0.73 |
| fs_cold | 0.89 | 21.7 | 0.69 | 0.73 | 30 | 0.77 | 1.02 |

The drawn wiring (about 15 fF on each integration node, 17 fF on each pair gate, 4 fF on OP and ON) cuts the
trim's reach by about 28 % and slows decisions: 1.63 ns at tt and 2.5 ns (count 0) to 2.7 ns (count 15) at
ss_hot, against 1.1 and 1.6 ns on the schematic (an earlier drawn version, same wiring loads). The layout
(doc/layout_sense_amp.png): common-centroid input pair with shorted dummies at the row ends, each trim bit's P
and N groups centred on the axis with half their fingers either side, latch pairs mirrored about the axis (one
finger each, so not interleaved), poly dummies at the ends of the trim and latch rows.

Schematic (before the layout), for comparison:

Five corners, nominal devices (`signoff sim signoff/macsum.toml offset --samples 0`, working run of the
final netlist, schematic, estimated wire loads):

| corner | pretrim mV | reach from mid mV | LSB mV | reach ratio | code | residual mV | t_decide ps (count 0 / 15) | energy fJ | drift mV | recal mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | -1.14 | 31.2 | 1.00 | 0.71 | 32 | 1.14 | 1107 / 1042 | 174 | 1.55 | 1.20 |
| ss_hot 1.0 V 85 C | -0.77 | 25.2 | 0.80 | 0.64 | 32 | 0.77 | 1589 / 1622 | 116 | 1.30 | 0.89 |
| ff_cold 1.32 V -20 C | -1.33 | 33.7 | 1.08 | 0.76 | 33 | 0.20 | 854 / 794 | 223 | 0.80 | 0.23 |
| sf_cold 1.0 V -20 C | -0.61 | 22.1 | 0.70 | 0.55 | 32 | 0.61 | 1555 / 1810 | 109 | 1.23 | 0.67 |
| fs_cold 1.32 V -20 C | -1.08 | 30.0 | 0.96 | 0.71 | 32 | 1.08 | 1085 / 1028 | 207 | 1.80 | 1.14 |

Against the targets: LSB <= 1.0 mV at ss_hot: met (0.80 mV). Reach at count 16 within 15 % of count 0: NOT met
(0.55 to 0.76). Decision within 1.5 ns at ss_hot: NOT met (1.59 ns at count 0, 1.62 ns at count 15). Energy
<= 60 fJ at tt: NOT met (174 fJ). Drift and the recalibration bound with nominal devices: met (at most 1.80 mV).

Mismatch at ss_hot, 40 samples (`signoff sim signoff/macsum.toml offset --corner ss_hot --samples 40`,
working run of the final netlist, schematic): pre-trim sigma 6.07 mV; residual after the SAR 0.64 to 6.52 mV,
12 samples above 3 mV; the code kept after -10 K and +5 % supply leaves 0.64 to 6.92 mV (10 above 3 mV); the
code kept at the other temperature and supply ends 0.92 to 7.36 mV (28 above). The first cut gave a sigma of
4.54 mV and a residual of 0.42 to 5.67 mV with 21 samples above 3 mV. The CI run's figures are in the README.

What moves the residual with common mode, for a given mismatch (offset bench at ss_hot, nominal devices with one
fault put in, before the input gates were widened): 10 mV on one latch NMOS's gate shifts the untrimmed offset
by 6.2 mV and moves the residual by 2.1 mV at count 8 and 1.6 mV at count 15; 10 mV on one latch PMOS, by at
most 0.3 mV; one input gate's NMOS 20 % wider, by 3.8 mV at count 15 (the pair's kick at SAE settles through
the gate, whose resistance at 0.55 V is many times that at VDD); 10 mV on one input device, trimmed out at
count 0, comes back as 3.0 mV at count 15 (the trim's reach near mid code falls with common mode). Widening the
input gates from 1u/2u to 3u/6u let the latch decide at count 15 at ss 1.0 V -20 C (2.2 ns, scratch transient);
a latch NMOS of 3u/1u made decisions 2.7 ns long and did not lower the residual.

Input noise: an estimate from .noise is in doc/crossings.md (`make sa-noise`).

## History

The first cut (a StrongARM on a tail switch, MOS gate-capacitor trim units) missed the residual offset: 0.4 to
5.7 mV in 40 samples at ss_hot, a reach ratio of 0.35 to 0.77 and a least reach of 3.1 pre-trim sigma. Attempts
2 and 3 and what each showed are in doc/design_notes.md.
