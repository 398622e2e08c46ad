* write_driver: complementary bitline drivers
* How it works: one column's drivers, on only while WE (the timing block's write pulse, never a level) is
* high. WE and D: BLB low and BL held at VDD (writes Q = 1); WE and not D: BL low and BLB held at VDD (writes
* Q = 0). The high side matters: the cell's pull-up is a weak 0.15/1 um device, and after the low side falls
* the high node of the cell rises mostly through its access device from the held bitline. With NMOS
* pull-downs alone (and a 0.15/3 um cell pull-up then), a single write took 2.2 ns at tt and 3.9 ns at ss
* 1.0 V 85 C, and 16 reference rows written at once did not flip in 10 ns at ss 1.0 V 85 C: the floating
* high bitline was discharged by the 16 cells.
* WE (and WEB) sit next to the bitlines, so that with WE low each bitline sees two junctions only.
.subckt write_driver WE D BL BLB VDD VSS
* pull-down stacks, 2/0.13 um each, two in series: about 0.6 kOhm at ss 1.0 V; an 86 fF bitline to ground
* in about 0.2 ns, and the current of up to 16 cells written at once
XN1 BLB WE N1 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN2 N1 D VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN3 BL WE N0 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN4 N0 DB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* pull-up stacks, W = 1 um each: hold the high bitline within tens of mV of VDD against 16 cells' read
* currents (about 16 x 7 uA at tt)
XP1 BL WEB P1 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP2 P1 DB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP3 BLB WEB P0 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP4 P0 D VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* data and WE inverters: minimum devices, each drives two gates
XN5 DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XP5 DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN6 WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XP6 WEB WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends write_driver
