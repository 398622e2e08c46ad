# design/: notes on failures met while building the tables

Each note: what went wrong, its cause, the fix. Runs named here are `make design-tables` runs on this
machine (ngspice 45, the kit's PSP models via OSDI).

1. **Gate capacitance two to three times too small for short devices.** PSP's operating-point value `cgg`
   is the intrinsic part only; the overlap capacitances are the separate values `cgsol` and `cgdol`. For
   W = 1 um, L = 0.13 um at VGS = 1.2 V, `cgg` is 0.57 fF against 1.8 fF from an AC run. Fix: the tables
   use cgg + cgsol + cgdol, and every `mos_<corner>` deck checks the sum over its nmos devices against the
   AC current of the gate source at VGS = VDD (the sweep stops if they differ by more than 1 %).

2. **Operating-point vectors constant over a DC sweep.** `@dev[gm]` written after a `dc` without a
   `save` of it beforehand holds the last operating point's value at every step. Fix: the decks `save`
   every device vector before the analysis; the sweep also compares the numerical gm/ID (from ID) with
   the model's gm/ID at every step and stops beyond 2 %.

3. **Starved-inverter delay cut short.** With the input's falling edge at 2.3 ns, the slowest starved stage
   (access 0.15/8 at ss_hot, about 3.2 ns) was read as 2.0 ns: the output crossing that the measure found
   came after the next input edge had begun. Fix: input edges at 0.3 ns and 5.3 ns, and `measure.delay`
   takes a `before` limit and raises when the output crosses after it.

4. **Monte Carlo decks too slow.** One deck of 4800 read stacks took 82 s while one of 3200 took 28 s:
   ngspice's parse time grows faster than the deck. Fix: at most 1200 stacks a deck; the whole sweep went
   from 2 min 47 s to about 2 min on two processes.

5. **Kit warnings on every device.** Without the kit's second OSDI file, each instance logged "Unknown
   model type pspnqs103va" for the kit's RF variant. Fix: the run's `.spiceinit` loads both psp103.osdi and
   psp103_nqs.osdi, as the kit's own start-up file does, so a real warning is not lost among them.

6. **Kit-inverter delays depended on the size of the deck.** When the built pull-down joined the sweep, the
   kit inverter's FO1 delay at tt moved from 29.2 to 30.4 ps (delays 2 to 5 %, edges up to 10 % over the
   table) although no inverter had changed. Cause: one 1 kOhm source resistor fed the first inverter of every chain in the deck, so each
   added starved stage slowed the shared input edge. Fix: each chain has its own 1 kOhm from the source; the
   FO1 delay at tt is now 26.6 ps, and by construction no longer depends on the other chains.

7. **Sweep over its 3-minute limit once the built leaves joined it.** With the built access and pull-down in
   the candidate lists, the bitline and pulse decks added and the rest unchanged, `make design-tables` took
   3 min 16 s on two processes. Causes: the cell deck's DC sweep of the inverter trip points solved every read
   stack and hold circuit of the deck at each of its 1200 points; the transients' largest step of 2 ps; a
   second, nearly empty Monte Carlo deck per corner and pull-down. Fixes: the trip points in their own deck;
   a largest step of 5 ps (at ss_hot the same delays within 0.2 ps and edges within 0.7 ps, 2.4 times
   faster); up to 1300 stacks a Monte Carlo deck; the built pull-down is paired with the six access devices
   near the built one only. The sweep then took 2 min 30 s with the machine's load average near 11.

8. **The sweep stopped on the row driver's NAND PMOS.** design/built.py read XP1 and XP2 of
   cells/wl_driver.sp as a matched pair, and the cell now has 0.3 um on IN and 0.15 um on EN. Fix: two
   leaves (wl_nand_p on IN, wl_nand_p_en on EN), both priced in the NAND node's charge.

9. **Bitline decks failed once the sense amplifier had its rhigh bias resistor.** ngspice stopped on
   "unknown subckt ... rhigh", then on "Unable to find definition of model ... rmod_rhigh". Cause: the decks
   loaded neither the kit's resistor corner library nor its resistor model binary. Fix: the bitline and pulse
   decks load cornerRES.lib at the corner's resistor section (wcs at ss_hot, bcs at ff_cold, typ elsewhere)
   and every deck's .spiceinit loads r3_cmc.osdi. The whole sweep then took 1 min 50 s on two processes
   (2026-12-25, load average near 8).

## Design findings the tables show (not failures of the scripts; see sizing.md for the figures)

Figures from the `make design-tables` run of 2026-12-25 (schematic, nominal devices unless it says Monte Carlo).

- The built bitline is larger than the cell comments say: the AC run of the built leaves gives about 104 fF
  for BLB_C at tt, of which the MIM is 48 fF (86 fF before the sense amplifier's 16/0.18 pair and 3u/6u input
  gates; then a scratch run of the same deck without the sense amplifier gave 68.5 fF).
- The built word-line edges are 72 to 177 ps (the slower 10-90 % edge at each corner) against the 30 ps
  budget: the 0.22/0.44 um inverter into two 0.45 um^2 access gates and 1 fF of wire (60 to 145 ps with the
  0.3/0.6 um inverter before).
- The built pulse is 0.298 ns at ff_cold, over the 0.2 ns floor (0.193 ns before the timing block's XCN on
  the replica node); with it the largest step is 35.5 mV at ff_cold, over the 30 mV bound.
- The built read stack's sigma(I)/I at sf_cold is 3.09 % (400-sample Monte Carlo, 95 % bound 3.27 %), just
  over the 3 % budget; 0.2/2 um access devices with the built pull-down would meet it (2.66 %) with a bitline
  1.6 times as large.
- With the built 0.15/1 pull-up, the half-cell static write margin is 2 mV at ff_cold (the node left by a
  static write sits just under the trip point); the whole cell's write is helped by the opposite side, which
  the half-cell does not model, and only a write transient under mismatch can judge it.
- Energy at tt from the tables' charges: word lines 290 fJ (budget 300, met), bitlines 117 fJ (budget 50) and
  the drivers' NAND nodes 89 fJ (budget 40). No candidate that matches meets all three budgets (sizing.md);
  they need a decision at plan level.
