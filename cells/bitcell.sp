* bitcell: 6T compute cell
* How it works: symmetric; Q sits on the BL side. A stored weight w = 1 is Q = 1, so a fired w = 1 cell
* discharges BLB through its access device into QB = 0. design/sizing.md has the kit's tables and the
* alternatives weighed.
* Junction areas: contacted diffusion 0.29 um long beside each gate (no shared diffusion counted).
.subckt bitcell WL BL BLB VDD VSS
* access 0.15/3 um: narrowest lv device, long for a small cell current (about 7 uA at tt 1.2 V with the
* bitline near VDD), so that a 20 mV step on an 86 fF bitline takes a word-line pulse of about 0.3 ns at tt;
* its 0.45 um2 gate sets the current mismatch (the kit's 3.9 mV um threshold and 4 nm width sigmas;
* sizing.md estimates about 3 % at sf_cold for 0.15 um widths, the budget's edge); two gates are about 4.4 fF
* of word line
XA1 BL WL Q VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XA2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* pull-down 0.15/0.13 um: about 6 kOhm on; the cell current lifts a stored 0 by about 40 mV, far below the
* opposite inverter's trip point (about 0.49 V at tt) with 16 rows fired, and its own mismatch moves the
* current by well under 1 %; narrow, so the trip point sits higher and a write pulls the high node less far
XD1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XD2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* pull-up 0.15/1 um: weaker than the access device at every corner including sf (fast p, slow n), so a write
* pulls the stored high node through the access device; strong enough to hold a stored high node against the
* access device of a fired w = 0 cell whose bitline sits 16 steps below VDD. L = 3 um wrote in 3.9 ns at ss
* 1.0 V 85 C (its gate loads the other node); 1 um writes in 2.2 ns there (scratch runs)
XU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends bitcell
