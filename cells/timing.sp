* timing: precharge, word-line pulse, sense enable and write pulse of the column pair, from the bench clock.
*   CLK rise: PRE_B rises (precharge off); two inverters later (CK2) the replica node N starts to discharge and
*   WLEN opens; WLEN closes when N crosses its sensing inverter's trip point. A dummy row driver (the row
*   driver's NAND2 and inverter, loaded like a word line) follows WLEN; SAE rises once N has fallen and the
*   dummy word line is low again (so every word line is closed and the bitlines are frozen). CLK fall: SAE
*   falls and N is precharged; PRE_B falls with CLK, or later, once the dummy word line is low.
*   WR = 1: a write. The compute replica N is held high (SAE stays low, DEC holds) and the write replica NW ends
*   the one pulse on WLEN (WE = WLEN AND WR): about 2.6 ns at tt, 1.7 ns at ff 1.32 V -20 C. At 1.0 V its own
*   end (about 5 ns at ss 1.0 V 85 C) lies past CLK fall for the benches' 8 ns clock, and CLK fall ends the
*   pulse: WLEN's last stage is gated by CKB, so the word lines close a few gate delays after CLK fall, before
*   the logic's outputs, launched on CLK fall, arrive (the slow clock-to-output and the kit input buffers).
*   The cells' write takes about 2.6 ns at ss 1.0 V 85 C and 1.4 ns at ff 1.32 V -20 C (16 rows at once); no
*   replica tried here tracked that ratio (1.8): theirs was 3.
* Pulse width tracking: N is discharged by one shortened copy of the cell's access device (W 0.15 um, L 1.5 um,
*   gate at VDD), so t_WL ~ C_N (VDD - V_trip) / I_rep and the step I_cell t_WL / C_BL ~ (C_N / C_BL)
*   (I_cell / I_rep) (VDD - V_trip): the cell current cancels at every corner where n and p move together; sf and
*   fs move V_trip and do not. C_N is the node's own load (sensing inverter gate and junctions, about 2 fF)
*   and a small gate capacitor, XCN, that sets the pulse for the step window.
*   Why L = 1.5 um and not the cell's 3 um: a 3 um device's channel charge is large against its current (about a
*   transit time of 0.5 ns), and at turn-on it pumped N up to 2 V (scratch run at tt), so the pulse could not be
*   made shorter than 0.4 ns at tt by adding replicas. With 1.5 um: steps of 21 to 30 mV over the five corners,
*   t_WL 0.2 ns at ff 1.32 V -20 C to 0.57 ns at ss 1.0 V 85 C (scratch runs, schematic).
*   NW is the same with a 30 fF MIM and one copy of the cell's pull-up fighting the discharge, as in a write
*   (access device against pull-up); without that copy the pulse was 1.4 times too short at ff 1.32 V -20 C
*   relative to the cells' write time.
* Sizes: minimum-length logic, inverters NMOS 0.3 um / PMOS 0.6 um unless said; output drivers are sized for
*   their loads: PRE_B drives two precharge cells (10 um of PMOS gate, about 15 fF with wire), WLEN drives 33
*   NAND inputs of 0.45 um gate and 13 fF of wire (about 45 fF), SAE the sense amplifier's clock devices
*   (about 8 fF).
.subckt timing CLK WR PRE_B WLEN SAE WE VDD VSS
* clock buffer: CK two inverters after CLK, CK2 two more; the first inverter drives the last stages of WLEN and
* WE (about 12 um of gate), the bench's kit buffer drives it
XNI1 CKB CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XPI1 CKB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XI2 CK CKB VDD VSS timing_inv_min
XI3 C3 CK VDD VSS timing_inv_min
XI4 CK2 C3 VDD VSS timing_inv_min
* replica enables: ENN = CK2 AND NOT WR (compute), ENW = CK2 AND WR (write), as NOR2s of C3 (= NOT CK2). Each
* drives one enable device below its replicas (replica gates at VDD). Two layouts failed in scratch runs: the
* enable device above the replicas shared its junction charge with N at CK2 rise and took N half-way down within
* 80 ps; the enables on the replicas' gates were slow edges into 0.45 um2 gates, and more replicas then made the
* pulse longer, not shorter.
XI5 WRB WR VDD VSS timing_inv_min
XNN1 ENN C3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNN2 ENN WR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPN1 ENN C3 PNN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPN2 PNN WR VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNW5 ENW C3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNW6 ENW WRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPW5 ENW C3 PNW VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPW6 PNW WRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* compute replica node N: precharged while CK2 is low; discharged by one shortened access-device copy while ENN
* is high
XPN N CK2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR1 N VDD NS VSS sg13_lv_nmos w=0.15u l=1.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNE NS ENN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* N's load: gate 0.3u x 0.6u (about 1 fF), pulse about 1.5x: smallest step 16.7 mV (ss_hot), largest 30.1 mV
* (ff_cold); step bench, extracted sense amplifier; 13.1 and 10.8 mV at sf_cold and ss_hot without it
XCN VSS N VSS VSS sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* write replica node NW: two access-device copies against one pull-up copy (gate at VSS), 30 fF MIM
* (4.5 x 4.5 um at 1.5 fF/um2)
XPNW NW CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XRW1 NW VDD NSW VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XRW2 NW VDD NSW VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNEW NSW ENW VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XUW NW VSS VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCW NW VSS cap_cmim w=4.5u l=4.5u
* sensing inverters and buffers: NQ follows N, NWQ follows NW
XI6 NB N VDD VSS timing_inv_min
XI7 NQ NB VDD VSS timing_inv_min
XI8 NWB NW VDD VSS timing_inv_min
XI9 NWQ NWB VDD VSS timing_inv_min
* WLEN = CK2 AND NQ AND NWQ (the idle replica stays high): NAND3 and a driver for 33 NAND inputs
XNW1 WN CK2 WS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XNW2 WS NQ WT VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XNW3 WT NWQ VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XPW1 WN CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPW2 WN NQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPW3 WN NWQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNL1 WN1 WN VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XPL1 WN1 WN VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XNL2 WN2 WN1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XPL2 WN2 WN1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
* last stage: WLEN = NOT WN2 AND NOT CKB, a NOR2 fed by CKB one inverter after CLK, so CLK fall closes the word
* lines within four gate delays whatever the replicas do (a write at 1.0 V ends there: see above).
* 4 um PMOS pair, 1.4 um NMOS for about 45 fF; 6 um and 2 um drew 30 fJ more a cycle (energy bench, tt)
XNL3 WLEN WN2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XNL4 WLEN CKB VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XPL3 WLEN WN2 PL3 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XPL4 PL3 CKB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* dummy row: the row driver's devices and sizes (see wl_driver), IN at VDD, loaded by two access-device gates
XND1 DNB VDD DNS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XND2 DNS WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPD1 DNB VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPD2 DNB WLEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XND3 WLD DNB VSS VSS sg13_lv_nmos w=0.22u l=0.13u as=0.0638p ad=0.0638p ps=1.02u pd=1.02u
XPD3 WLD DNB VDD VDD sg13_lv_pmos w=0.44u l=0.13u as=0.1276p ad=0.1276p ps=1.46u pd=1.46u
XLD1 VSS WLD VSS VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XLD2 VSS WLD VSS VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* WLDD: the dummy word line two inverters later (margin for the farthest row)
XI10 WLD1 WLD VDD VSS timing_inv_min
XI11 WLDD WLD1 VDD VSS timing_inv_min
* PRE_B = CK OR WLDD: rises with CLK; falls with CLK, or once the dummy word line is low
XNP1 PN CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNP2 PN WLDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPP1 PN CK PP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPP2 PP WLDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNP3 PRE_B PN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPP3 PRE_B PN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* WE = WLEN AND WR, as NOR3(WN2, CKB, WRB): the same stage count from CLK fall as WLEN, so the write drivers
* let go of the bitlines as the word lines close (an AND after WLEN kept WE high 0.1 ns longer at ss 1.0 V 85 C)
XNE1 WE WN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNE2 WE CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNE3 WE WRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPE1 WE WN2 PE1 VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XPE2 PE1 CKB PE2 VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XPE3 PE2 WRB VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
* SAE: an SR latch ARM is set once the dummy word line has risen (WLDD) and reset while CLK is low;
* SAE = ARM AND NOT WLDD AND NOT WR rises once the dummy word line has fallen again, in a compute only.
* (SAE from NQ and WLDD alone rose before the word lines did when the pulse was short: a scratch run at tt.)
XNA1 ARM CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNA2 ARM ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPA1 ARM CKB PA1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPA2 PA1 ARMB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNA3 ARMB WLDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNA4 ARMB ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPA3 ARMB WLDD PA2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPA4 PA2 ARM VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XI13 ARMN ARM VDD VSS timing_inv_min
XNS1 SN ARMN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNS2 SN WLDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNS3 SN WR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPS1 SN ARMN SP1 VDD sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XPS2 SP1 WLDD SP2 VDD sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XPS3 SP2 WR VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XI12 SNB SN VDD VSS timing_inv_min
XNS4 SAE SNB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPS4 SAE SNB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends timing

* timing_inv_min: the chain's inverter, NMOS 0.3 um, PMOS 0.6 um (mobility ratio about 2), about 20 ps a stage
* at tt into a fan-out of two
.subckt timing_inv_min Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends timing_inv_min
