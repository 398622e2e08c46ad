* precharge: bitline precharge and equaliser
* How it works: one column's pair, pulled to VDD and together while PRE_B is low.
.subckt precharge PRE_B BL BLB VDD VSS
* precharge PMOS 2/0.13 um: about 1.5 kOhm at ss 1.0 V 85 C, so a 0.45 V swing on 86 fF settles to 0.5 mV
* in about 0.9 ns (7 time constants), inside the 3 ns precharge budget
XP1 BL PRE_B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP2 BLB PRE_B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* equaliser PMOS, W = 1 um: pulls the pair together faster than either precharge device reaches VDD, so
* the residue is common mode
XP3 BL PRE_B BLB VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* bitline MIM (cap_cmim) 5.6 x 5.6 um, 48 fF at 1.5 fF/um2 per bitline: with the cells, wire and the sense
* amplifier's input the sensed bitline is about 86 fF at tt (an AC run of the built leaves,
* design/sizing.md), so that a 20 mV step needs a word-line pulse of about 0.3 ns at tt rather than 0.1 ns,
* longer than the word line's edges
XC1 BL VSS cap_cmim w=5.6u l=5.6u
XC2 BLB VSS cap_cmim w=5.6u l=5.6u
.ends precharge
