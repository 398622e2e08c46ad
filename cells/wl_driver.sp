* wl_driver: WL = IN AND EN, a NAND2 then an inverter; one per row and column (32 copies).
* IN is the row's input bit (compute column) or reference row enable, EN is the timing block's WLEN pulse.
* Sizes:
* - NAND2: NMOS 0.3 um (two in series), PMOS 0.3 um. It only drives the inverter's gate (about 1 fF). With
*   0.15 um PMOS the word line fell 0.3 ns after WLEN at ss 1.0 V 85 C, as late as PRE_B then fell.
*   EN sits at the bottom of the NMOS stack so that, in a row with IN = 0, the WLEN pulse only charges its
*   gate and never the NAND output.
* - inverter: NMOS 0.3 um, PMOS 0.6 um (mobility ratio about 2) into one row's load (two access gates of
*   0.45 um2, about 4.4 fF, plus wire and junctions): edges of 76 to 84 ps at tt (design/sizing.md), against a
*   30 ps budget; a larger inverter adds its input to the NAND node's energy, already over its budget.
.subckt wl_driver IN EN WL VDD VSS
XN1 NB IN NS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2 NS EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP1 NB IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP2 NB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN3 WL NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP3 WL NB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends wl_driver
