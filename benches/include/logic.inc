* logic.inc: the logic of the column in ngspice, through XSPICE d_cosim (Icarus route).
* macsum_cosim (benches/harness/macsum_cosim.sv) = the bench harness (macsum_harness, which runs a
* program) around the product logic macsum_ctrl + macsum_calib; build it with `make rtl`
* (build/rtl/macsum_cosim.vvp).
*
* The deck has the kit's standard cells (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice: its own
* .include standalone, signoff's [spice] include otherwise), defines .param vdd (1.0 to 1.32), and
* gives the logic's model card, which names its program (ngspice lowers the case of these paths and
* reads '=' as a parameter, hence +prog: and lower case), e.g. for benches/programs/column.prog:
*   .model macsum_logic d_cosim simulation="ivlng" delay={logic_delay}
*   + sim_args=["$ROOT/build/rtl/macsum_cosim.vvp" "+prog:$ROOT/benches/programs/column.prog"]
*
* Nets. In: clk (the bench clock after a kit buffer, the column's CLK), dec (the sense amplifier's DEC).
* Out to the column, each from a dac bridge that gives the complement (a logic 1 at 0 V) through a kit
* sg13g2_inv_1 (its output is the net, in the logic's polarity): x0..x15 r0..r15 (word-line inputs of
* the compute / reference column), wr dc dr rd, t0..t5 (trim). An inverter has 2 devices where a
* buffer has 4: 42 cells of the column benches' whole-circuit runs.
* Out, harness status from plain dac bridges (no cell): err0..err7 (wrong decisions, err0 = LSB),
*   done, caldone, result, expected (the program's expected bit of the last decision, or that
*   decision when unchecked; result differs from it only after a wrong decision), busy.
* Power of the cells: vdd and 0. Internal nets and models start with lg_, devices with alg_ and Xlg_.
*
* Delays. XSPICE bridges default to 1 ns; here the column outputs cross vdd/2 at the kit's slow
* clock-to-output after the clk edge crosses vdd/2:
*   sg13g2_stdcell_slow_1p08V_125C.lib, cell sg13g2_dfrbp_1, pin Q, related_pin CLK, table
*   cell_rise (TIMING_DELAY_7x7ds1) at input_net_transition 0.174 ns and
*   total_output_net_capacitance 0.039 pF (third index of each, a moderate slew and load):
*   0.531 ns (cell_fall there: 0.490 ns; the larger is taken).
*   adc bridge 1 ps + d_cosim delay 0.530 ns = 0.531 ns. The complement bridges (lg_d2n) step at
*   that time: XSPICE's dac_bridge ramps only toward an out_high above out_low, and with the levels
*   swapped it jumps at once (seen in logic_smoke: the bridge output crossed 1.19, 0.6 and 0.01 V
*   within 0.1 ps), so its 0.2 ns ramp adds nothing. The kit inverter after it adds its own delay.
*   The status bridges (lg_d2a) ramp and cross vdd/2 0.1 ns later, at 0.631 ns.
* The adc bridges switch at vdd/2; the dac bridges swing 0 to vdd (vdd/2 for an unknown value, which
* the complement keeps at vdd/2, so an unknown still reaches a kit cell's input at mid-rail).

.param logic_delay=0.530n

.model lg_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* lg_d2a: status nets, in the logic's polarity; lg_d2n: the complement, into the kit inverters
.model lg_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model lg_d2n dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

alg_in [clk dec] [lg_clk lg_dec] lg_a2d

* port order of macsum_cosim: din[1:0], drow[31:0], dctl[9:0], dstat[12:0]; first net = MSB
alg_logic [lg_clk lg_dec]
+ [lg_x0 lg_x1 lg_x2 lg_x3 lg_x4 lg_x5 lg_x6 lg_x7 lg_x8 lg_x9 lg_x10 lg_x11 lg_x12 lg_x13 lg_x14 lg_x15
+  lg_r0 lg_r1 lg_r2 lg_r3 lg_r4 lg_r5 lg_r6 lg_r7 lg_r8 lg_r9 lg_r10 lg_r11 lg_r12 lg_r13 lg_r14 lg_r15
+  lg_wr lg_dc lg_dr lg_rd lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 lg_t5
+  lg_err0 lg_err1 lg_err2 lg_err3 lg_err4 lg_err5 lg_err6 lg_err7 lg_done lg_caldone lg_result lg_expected lg_busy]
+ macsum_logic

* column nets: lg_aN is the complement of net N
alg_outn
+ [lg_x0 lg_x1 lg_x2 lg_x3 lg_x4 lg_x5 lg_x6 lg_x7 lg_x8 lg_x9 lg_x10 lg_x11 lg_x12 lg_x13 lg_x14 lg_x15
+  lg_r0 lg_r1 lg_r2 lg_r3 lg_r4 lg_r5 lg_r6 lg_r7 lg_r8 lg_r9 lg_r10 lg_r11 lg_r12 lg_r13 lg_r14 lg_r15
+  lg_wr lg_dc lg_dr lg_rd lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 lg_t5]
+ [lg_ax0 lg_ax1 lg_ax2 lg_ax3 lg_ax4 lg_ax5 lg_ax6 lg_ax7 lg_ax8 lg_ax9 lg_ax10 lg_ax11 lg_ax12 lg_ax13 lg_ax14 lg_ax15
+  lg_ar0 lg_ar1 lg_ar2 lg_ar3 lg_ar4 lg_ar5 lg_ar6 lg_ar7 lg_ar8 lg_ar9 lg_ar10 lg_ar11 lg_ar12 lg_ar13 lg_ar14 lg_ar15
+  lg_awr lg_adc lg_adr lg_ard lg_at0 lg_at1 lg_at2 lg_at3 lg_at4 lg_at5]
+ lg_d2n

* harness status, no cell
alg_stat
+ [lg_err0 lg_err1 lg_err2 lg_err3 lg_err4 lg_err5 lg_err6 lg_err7 lg_done lg_caldone lg_result lg_expected lg_busy]
+ [err0 err1 err2 err3 err4 err5 err6 err7 done caldone result expected busy]
+ lg_d2a

* kit inverters: no bridge (ideal source) feeds the column
Xlg_bx0 x0 lg_ax0 vdd 0 sg13g2_inv_1
Xlg_bx1 x1 lg_ax1 vdd 0 sg13g2_inv_1
Xlg_bx2 x2 lg_ax2 vdd 0 sg13g2_inv_1
Xlg_bx3 x3 lg_ax3 vdd 0 sg13g2_inv_1
Xlg_bx4 x4 lg_ax4 vdd 0 sg13g2_inv_1
Xlg_bx5 x5 lg_ax5 vdd 0 sg13g2_inv_1
Xlg_bx6 x6 lg_ax6 vdd 0 sg13g2_inv_1
Xlg_bx7 x7 lg_ax7 vdd 0 sg13g2_inv_1
Xlg_bx8 x8 lg_ax8 vdd 0 sg13g2_inv_1
Xlg_bx9 x9 lg_ax9 vdd 0 sg13g2_inv_1
Xlg_bx10 x10 lg_ax10 vdd 0 sg13g2_inv_1
Xlg_bx11 x11 lg_ax11 vdd 0 sg13g2_inv_1
Xlg_bx12 x12 lg_ax12 vdd 0 sg13g2_inv_1
Xlg_bx13 x13 lg_ax13 vdd 0 sg13g2_inv_1
Xlg_bx14 x14 lg_ax14 vdd 0 sg13g2_inv_1
Xlg_bx15 x15 lg_ax15 vdd 0 sg13g2_inv_1
Xlg_br0 r0 lg_ar0 vdd 0 sg13g2_inv_1
Xlg_br1 r1 lg_ar1 vdd 0 sg13g2_inv_1
Xlg_br2 r2 lg_ar2 vdd 0 sg13g2_inv_1
Xlg_br3 r3 lg_ar3 vdd 0 sg13g2_inv_1
Xlg_br4 r4 lg_ar4 vdd 0 sg13g2_inv_1
Xlg_br5 r5 lg_ar5 vdd 0 sg13g2_inv_1
Xlg_br6 r6 lg_ar6 vdd 0 sg13g2_inv_1
Xlg_br7 r7 lg_ar7 vdd 0 sg13g2_inv_1
Xlg_br8 r8 lg_ar8 vdd 0 sg13g2_inv_1
Xlg_br9 r9 lg_ar9 vdd 0 sg13g2_inv_1
Xlg_br10 r10 lg_ar10 vdd 0 sg13g2_inv_1
Xlg_br11 r11 lg_ar11 vdd 0 sg13g2_inv_1
Xlg_br12 r12 lg_ar12 vdd 0 sg13g2_inv_1
Xlg_br13 r13 lg_ar13 vdd 0 sg13g2_inv_1
Xlg_br14 r14 lg_ar14 vdd 0 sg13g2_inv_1
Xlg_br15 r15 lg_ar15 vdd 0 sg13g2_inv_1
Xlg_bwr wr lg_awr vdd 0 sg13g2_inv_1
Xlg_bdc dc lg_adc vdd 0 sg13g2_inv_1
Xlg_bdr dr lg_adr vdd 0 sg13g2_inv_1
Xlg_brd rd lg_ard vdd 0 sg13g2_inv_1
Xlg_bt0 t0 lg_at0 vdd 0 sg13g2_inv_1
Xlg_bt1 t1 lg_at1 vdd 0 sg13g2_inv_1
Xlg_bt2 t2 lg_at2 vdd 0 sg13g2_inv_1
Xlg_bt3 t3 lg_at3 vdd 0 sg13g2_inv_1
Xlg_bt4 t4 lg_at4 vdd 0 sg13g2_inv_1
Xlg_bt5 t5 lg_at5 vdd 0 sg13g2_inv_1
