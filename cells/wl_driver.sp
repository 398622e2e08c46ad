* wl_driver: WL = IN AND EN, a NAND2 then an inverter; one per row and column (32 copies).
* IN is the row's input bit (compute column) or reference row enable, EN is the timing block's WLEN pulse.
* Sizes:
* - NAND2: NMOS 0.3 um (two in series); PMOS 0.3 um on IN, 0.15 um on EN (WLEN's fan-out of 33). EN's PMOS
*   ends the pulse, so the dummy row in timing has the same sizes and SAE and PRE_B wait for it (an early cut
*   with 0.15 um NAND PMOS had word lines falling 0.3 ns after WLEN at ss 1.0 V 85 C, as late as PRE_B fell).
*   EN sits at the bottom of the NMOS stack, so that in a row with IN = 0 the WLEN pulse only charges its gate
*   and never the NAND output.
* - inverter: NMOS 0.22 um, PMOS 0.44 um into one row's load (two access gates of 0.45 um2, about 4.4 fF, plus
*   wire and junctions). Edges were 76 to 84 ps at tt with 0.3/0.6 um, against a 30 ps budget; a stronger
*   inverter adds its input to the NAND node, whose energy is already over its budget.
* Energy (energy bench, tt, worst pattern): with 0.15 um on EN, this inverter and the timing block's WLEN driver
* cut to its load, 1.091 pJ an operation against 1.171 pJ; smallest step at ss_hot 16.74 -> 16.96 mV, cycle at
* ss_hot 8.50 -> 8.65 ns (step and cycle benches, extracted sense amplifier and precharge; doc/design_notes.md)
.subckt wl_driver IN EN WL VDD VSS
XN1 NB IN NS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2 NS EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP1 NB IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP2 NB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XN3 WL NB VSS VSS sg13_lv_nmos w=0.22u l=0.13u as=0.0638p ad=0.0638p ps=1.02u pd=1.02u
XP3 WL NB VDD VDD sg13_lv_pmos w=0.44u l=0.13u as=0.1276p ad=0.1276p ps=1.46u pd=1.46u
.ends wl_driver
