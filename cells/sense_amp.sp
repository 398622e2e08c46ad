* sense_amp: latch sense amplifier with current-source tail and switched trim
* Hand-written. IHP SG13G2, sg13_lv_nmos / sg13_lv_pmos, rhigh.
* Junction areas: the kit's own formula for the finger count (end diffusion 0.34 um, shared 0.38 um).
*
* INP  compute bitline BLB_C; INR reference bitline BLB_R; INB bitline BL_C
* RD   0: INN = INR (compute, calibrate); 1: INN = INB (read)
* SAE  low: reset; high: evaluate
* T5..T0 trim code; higher code, more DEC = 1
* DEC  1 when INP is below INN; held until the next decision
.subckt sense_amp INP INR INB RD SAE T5 T4 T3 T2 T1 T0 DEC VDD VSS

* ---- input select
* four equal gates, so GP and GN each see one on gate and one off gate. NMOS 3u, PMOS 6u: the pair's kick at
* SAE must settle through them at count 15, 1.0 V; 1u/2u left 4 mV of mismatch there and no decision at ss -20 C
XRDI RDB RD VDD VSS sa_inv
* INP, always on
XTPN INP VDD GP VSS sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XTPP INP VSS GP VDD sg13_lv_pmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* matched off gate on GP, far side at VDD
XTDN VDD VSS GP VSS sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XTDP VDD VDD GP VDD sg13_lv_pmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* INR when RD = 0
XTRN INR RDB GN VSS sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XTRP INR RD GN VDD sg13_lv_pmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* INB when RD = 1
XTBN INB RD GN VSS sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XTBP INB RDB GN VDD sg13_lv_pmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u

* ---- bias: constant-gm cell, I = n UT ln(8) / R
* I ~ 1/R: about twice the 24u resistor's 0.7 to 1.4 uA; supply current in reset 4.3 (sf_cold) to 8.1 uA
* (ff_cold), bias bench, extracted
* unit device of the tail mirror; L = 0.5u as the tail
XBA VB VB VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* eight units (K = 8) over the resistor
XBB PB VB RS VSS sg13_lv_nmos w=6u l=0.5u ng=8 as=1.365p ad=1.14p ps=11.14u pd=9.04u
* 0.5u x 12u rhigh: about 2 uA; with 24u, search steps were unresolved when SAE fell at ss_hot
XRB RS VSS VSS rhigh w=0.5e-6 l=12e-6
* 1:1 PMOS mirror, long for output resistance (supply move of 5 % moves the current little)
XPA VB PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPB PB PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* start-up: ST high while VB is low pulls PB down; weak pull-up (0.1 to 0.5 uA)
XSU ST VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD ST VB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSK PB ST VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* VB decoupling: 16 um2 of gate, against the tail's drain-gate kick at SAE
XCB VSS VB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- first stage
* input pair 16u/0.18u: 2.9 um2 for about 3.3 mV sigma of the pair; W/L 89 keeps it near weak inversion, so
* ID/gm and the trim's reach move little from count 0 to 16; L = 0.18u, not 0.13u, for the area
XM1 XP GP S VSS sg13_lv_nmos w=16u l=0.18u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XM2 XN GN S VSS sg13_lv_nmos w=16u l=0.18u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
* tail switch on the source: 4u, about 40 mV at 80 uA, so the current source keeps the headroom
XMS S SAE D0 VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* tail current source: 43 units, about twice the 24u bias's 31 to 61 uA; W/L 64 for a low saturation voltage
XM0 D0 VB VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
* trickle: about half a unit, keeps S near its working level in reset (smaller step and kickback at SAE)
XMK S VB VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ---- latch
* cross-coupled NMOS 1.5u/0.5u: long for a low threshold, so they conduct while the pair is saturated
XM3 OP ON XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4 ON OP XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* cross-coupled PMOS 0.7u/0.2u: they act after the NMOS have decided
XM5 OP ON VDD VDD sg13_lv_pmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM6 ON OP VDD VDD sg13_lv_pmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* reset PMOS 0.5u: about 30 fF to VDD in a fraction of a ns
XR1 XP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2 XN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 OP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR4 ON SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- trim lines: CkP = not Tk, CkN = Tk, both through equal inverters
XI5A C5P T5 VDD VSS sa_inv
XI5B C5N C5P VDD VSS sa_inv
XI4A C4P T4 VDD VSS sa_inv
XI4B C4N C4P VDD VSS sa_inv
XI3A C3P T3 VDD VSS sa_inv
XI3B C3N C3P VDD VSS sa_inv
XI2A C2P T2 VDD VSS sa_inv
XI2B C2N C2P VDD VSS sa_inv
XI1A C1P T1 VDD VSS sa_inv
XI1B C1N C1P VDD VSS sa_inv
XI0A C0P T0 VDD VSS sa_inv
XI0B C0N C0P VDD VSS sa_inv

* ---- trim array
* unit: a minimum PMOS switch (0.15u/0.13u) from the integration node to a floating diffusion Yk. On (gate
* low), the node sees the inverted channel and Yk; off, only the drain junction and overlap. The switch is the
* capacitor in series with a switch: about 0.24 fF switched against 0.14 fF left off (single-device runs), for
* an LSB of 0.8 mV at ss_hot and a reach from mid code of 22 mV at sf_cold (offset bench, schematic).
* bit k: 2^k fingers a side; side P on when Tk = 1, side N when Tk = 0
XS5P XP C5P Y5P VDD sg13_lv_pmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XS5N XN C5N Y5N VDD sg13_lv_pmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XS4P XP C4P Y4P VDD sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XS4N XN C4N Y4N VDD sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XS3P XP C3P Y3P VDD sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XS3N XN C3N Y3N VDD sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XS2P XP C2P Y2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XS2N XN C2N Y2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XS1P XP C1P Y1P VDD sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XS1N XN C1N Y1N VDD sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XS0P XP C0P Y0P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS0N XN C0N Y0N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* half units: P always off, N always on, so code 32 loads both sides alike
XSHP XP VDD YHP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSHN XN VSS YHN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- output latch
* OP, ON each drive an inverter in the same state at every SAE rise, so their loads do not follow DEC
XB1 OPI OP VDD VSS sa_inv
XB2 ONI ON VDD VSS sa_inv
XB3 OPB OPI VDD VSS sa_inv
XB4 ONB ONI VDD VSS sa_inv
* NAND SR latch: ON low sets DEC, OP low clears it
XL1 DEC ONB DECB VDD VSS sa_nand2
XL2 DECB OPB DEC VDD VSS sa_nand2
.ends sense_amp

* inverter for RD and trim lines: minimum NMOS, PMOS 1.5x for about equal edges
.subckt sa_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends sa_inv

* NAND2 of the output latch: small, symmetric load on OP and ON
.subckt sa_nand2 Y A B VDD VSS
XN1 Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2 N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sa_nand2
