* logic_smoke: the logic (macsum_ctrl + harness) in d_cosim with its bridges and kit inverters, standalone
* A plain ngspice deck, run by `make logic-smoke` (mk/rtl.mk), which builds build/rtl/macsum_cosim.vvp
* and the program build/rtl/smoke.prog (benches/program.py smoke) and runs this deck in build/rtl/smoke
* with $ROOT replaced by the project's root and $PDK_ROOT by the kit's folder. No column: a stand-in
* for DEC, a kit and2 of trim bits 5 and 4, gives the search a known answer: it keeps bit 5 (100000
* decides 0), clears bit 4 (110000 decides 1) and keeps bits 3..0, so the code is 101111 = 47, after
* which every decision is 0, as the program expects. Figures: smoke_errors (0), smoke_done (1),
* smoke_caldone (1), smoke_trim (47), smoke_tcq_ns (clk fall to t5 rise at the first trial: the
* bridges' delay plus the kit inverter's).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tclk=8n
.csparam tclk={tclk}
.csparam tstop={60*tclk}
.option method=gear reltol=1e-4 noinit

Vdd vdd 0 {vdd}

* bench clock: 50 % duty, 50 ps edges, 100 ohm source resistance into a kit buffer
Vclk clks 0 PULSE(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Rclk clks clkr 100
Xclkb clk clkr vdd 0 sg13g2_buf_1

* stand-in for the sense amplifier's DEC
Xdec dec t5 t4 vdd 0 sg13g2_and2_1

.model macsum_logic d_cosim simulation="ivlng" delay={logic_delay}
+ sim_args=["$ROOT/build/rtl/macsum_cosim.vvp" "+prog:$ROOT/build/rtl/smoke.prog"]
.include $ROOT/benches/include/logic.inc

* a load on each row and trim net, about a word-line driver's input
Cx0 x0 0 2f
Cr0 r0 0 2f
Ct5 t5 0 2f

.control
set num_threads=1
save clk dec x0 r0 wr dc dr rd t0 t1 t2 t3 t4 t5 err0 err1 err2 err3 err4 err5 err6 err7 done caldone result expected busy vdd
tran 100p $&tstop 0 200p
let vh = v(vdd)[0] / 2
let n = length(time) - 1
let smoke_errors = (v(err0)[n] gt vh) + 2*(v(err1)[n] gt vh) + 4*(v(err2)[n] gt vh) + 8*(v(err3)[n] gt vh) + 16*(v(err4)[n] gt vh) + 32*(v(err5)[n] gt vh) + 64*(v(err6)[n] gt vh) + 128*(v(err7)[n] gt vh)
let smoke_trim = (v(t0)[n] gt vh) + 2*(v(t1)[n] gt vh) + 4*(v(t2)[n] gt vh) + 8*(v(t3)[n] gt vh) + 16*(v(t4)[n] gt vh) + 32*(v(t5)[n] gt vh)
let smoke_done = v(done)[n] gt vh
let smoke_caldone = v(caldone)[n] gt vh
print smoke_errors
print smoke_done
print smoke_caldone
print smoke_trim
meas tran tt5 when v(t5)=$&vh rise=1
let tfrom = tt5 - 0.5*$&tclk
meas tran tq trig v(clk) val=$&vh fall=1 td=$&tfrom targ v(t5) val=$&vh rise=1
let smoke_tcq_ns = tq * 1e9
print smoke_tcq_ns
.endc
.end
