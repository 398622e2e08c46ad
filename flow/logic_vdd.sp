* logic_vdd: kit cells' delay at 1.0 V against the slow Liberty's 1.08 V, 125 C
* A plain ngspice deck of the kit's standard-cell netlists (sg13g2_stdcell.spice, transistors, no wires),
* run by `make flow-vdd` (mk/flow.mk) with $PDK_ROOT, $VDD and $TEMP replaced, at ss 1.08 V 125 C (the slow
* Liberty's point) and at ss 1.0 V 125, 85 and -20 C. One path like the flow's worst: a kit buffer's clock
* edge, a flip-flop's CLK to Q, three buf_1 stages at fanout 8 and four gates at fanout 4.
* Figure: t_path_ns (the clock source's 50 % to the last stage's 50 %, the slower of its rise and fall).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=$VDD
.param tper=10n
.option method=gear reltol=1e-4 temp=$TEMP
* one thread: .spiceinit (mk/flow.mk)

Vdd vdd 0 {vdd}

* clock: a kit buffer from a 50 ps edge
Vclk clks 0 PULSE(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
Xcb clk clks vdd 0 sg13g2_buf_4

* flip-flop, D toggling (Q fed back through an inverter), reset held off
Xff q clk d vdd vdd 0 sg13g2_dfrbpq_1
Xfb d q vdd 0 sg13g2_inv_1

* three buf_1 stages, each at fanout 8
Xb1 n1 q vdd 0 sg13g2_buf_1
Xb2 n2 n1 vdd 0 sg13g2_buf_1
Xb3 n3 n2 vdd 0 sg13g2_buf_1
Xl1a l1a n1 vdd 0 sg13g2_inv_1
Xl1b l1b n1 vdd 0 sg13g2_inv_1
Xl1c l1c n1 vdd 0 sg13g2_inv_1
Xl1d l1d n1 vdd 0 sg13g2_inv_1
Xl1e l1e n1 vdd 0 sg13g2_inv_1
Xl1f l1f n1 vdd 0 sg13g2_inv_1
Xl1g l1g n1 vdd 0 sg13g2_inv_1
Xl2a l2a n2 vdd 0 sg13g2_inv_1
Xl2b l2b n2 vdd 0 sg13g2_inv_1
Xl2c l2c n2 vdd 0 sg13g2_inv_1
Xl2d l2d n2 vdd 0 sg13g2_inv_1
Xl2e l2e n2 vdd 0 sg13g2_inv_1
Xl2f l2f n2 vdd 0 sg13g2_inv_1
Xl2g l2g n2 vdd 0 sg13g2_inv_1
Xl3a l3a n3 vdd 0 sg13g2_inv_1
Xl3b l3b n3 vdd 0 sg13g2_inv_1
Xl3c l3c n3 vdd 0 sg13g2_inv_1
Xl3d l3d n3 vdd 0 sg13g2_inv_1
Xl3e l3e n3 vdd 0 sg13g2_inv_1
Xl3f l3f n3 vdd 0 sg13g2_inv_1
Xl3g l3g n3 vdd 0 sg13g2_inv_1

* four gates, each at fanout 4 (xor2, nand2, nand4, a221oi as in the flow's paths)
Xg1 g1 n3 vdd vdd 0 sg13g2_xor2_1
Xg2 g2 g1 vdd vdd 0 sg13g2_nand2_1
Xg3 g3 g2 vdd vdd vdd vdd 0 sg13g2_nand4_1
Xg4 g4 g3 vdd 0 0 0 vdd 0 sg13g2_a221oi_1
Xm1a m1a g1 vdd 0 sg13g2_inv_1
Xm1b m1b g1 vdd 0 sg13g2_inv_1
Xm1c m1c g1 vdd 0 sg13g2_inv_1
Xm2a m2a g2 vdd 0 sg13g2_inv_1
Xm2b m2b g2 vdd 0 sg13g2_inv_1
Xm2c m2c g2 vdd 0 sg13g2_inv_1
Xm3a m3a g3 vdd 0 sg13g2_inv_1
Xm3b m3b g3 vdd 0 sg13g2_inv_1
Xm3c m3c g3 vdd 0 sg13g2_inv_1
Xm4a m4a g4 vdd 0 sg13g2_inv_1
Xm4b m4b g4 vdd 0 sg13g2_inv_1
Xm4c m4c g4 vdd 0 sg13g2_inv_1
Xm4d m4d g4 vdd 0 sg13g2_inv_1

.tran 5p 25n
* clock rises at 11 and 21 ns: the path's end falls at one and rises at the other
.meas tran ta trig v(clks) val={vdd/2} td=10n rise=1 targ v(g4) val={vdd/2} td=11n cross=1
.meas tran tb trig v(clks) val={vdd/2} td=20n rise=1 targ v(g4) val={vdd/2} td=21n cross=1
.meas tran t_path_ns param='1e9 * max(ta, tb)'

.end
