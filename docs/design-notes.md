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
