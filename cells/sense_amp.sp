* sense_amp: StrongARM latch sense amplifier with input select, 6-bit integration-node trim and NAND output latch.
* Hand-written. IHP SG13G2, sg13_lv_nmos / sg13_lv_pmos. Junction areas follow the kit's own formulas for the
* finger count (end diffusion 0.34 um, shared diffusion 0.38 um).
*
* INP  compute bitline BLB_C (positive input of the comparison)
* INR  reference bitline BLB_R, INB bitline BL_C; INN (internal GN) = RD ? INB : INR
* SAE  low: reset (XP XN OP ON precharged to VDD); high: evaluate
* T5..T0 trim code; bit k puts 2^k trim units on side P (XP, below INP's device) when Tk = 1, on side N when 0
* DEC  1 when INP is below INN; held by the NAND latch from one decision until the next SAE rise
*
* Trim unit: an NMOS gate capacitor (w=0.15u l=0.13u a finger) whose gate is the integration node and whose
* source and drain are driven by a trim inverter: driven low, the channel is inverted (about 0.30 fF);
* driven high, only overlap and depletion remain (about 0.19 fF). The switched part (about 0.11 fF a finger) is
* the trim unit. Every bit has one such device on each side, so the load is constant over the code.
.subckt sense_amp INP INR INB RD SAE T5 T4 T3 T2 T1 T0 DEC VDD VSS

* ---- input select: transmission gates, all the same size so GP and GN see one on gate and one off gate each
* sized for resistance at mid-rail at 1.0 V (about 20 kOhm at 0.55 V, ss 85 C), where both devices are near
* threshold: the gate must follow the bitline and absorb the pair's kickback during integration
XRDI RDB RD VDD VSS sa_inv
* INP always on (matches the selected gate on the N side)
XTPN INP VDD GP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPP INP VSS GP VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* matched off gate on GP (matches the unselected gate on GN); its far side is held at VDD so no bitline sees it
XTDN VDD VSS GP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTDP VDD VDD GP VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* INR selected when RD = 0
XTRN INR RDB GN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTRP INR RD GN VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* INB selected when RD = 1
XTBN INB RD GN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTBP INB RDB GN VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* ---- StrongARM core
* input pair: 10u/0.2u in 10 fingers. Area 2.0 um2 sets the pair's Vth mismatch (3.9 mV um: 3.9 mV sigma of the
* difference); its width keeps it in moderate inversion at the tail's current: gm/ID 13.3 to 19.7 /V at VDD and
* 14.6 to 26.7 /V at VDD - 0.45 V over the corners and both temperature ends (start of integration, schematic)
XM1 XP GP S VSS sg13_lv_nmos w=10u l=0.2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XM2 XN GN S VSS sg13_lv_nmos w=10u l=0.2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
* tail switch: narrow and longer than minimum so that it, not the pair, sets the current: 24 uA a side at
* ss 1.0 V 85 C, 89 uA at ff 1.32 V -20 C (common mode VDD). Weak on purpose: a stronger tail (0.6u, 0.8u) ran the
* integration nodes below the pair's saturation edge before the latch NMOS could follow, which left the latch
* NMOS offset nearly undivided at common mode VDD and 1.0 V (see the design notes)
XM0 S SAE VSS VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* cross-coupled NMOS: 1.5u/0.5u. The long channel gives the lowest threshold of the kit's lv device (reverse
* short-channel effect), so they conduct while the input pair is still saturated; the area (0.75 um2) holds their
* Vth mismatch to 6.4 mV sigma, which the integration gain divides (0.7u/0.2u left about twice the offset)
XM3 OP ON XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4 ON OP XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* cross-coupled PMOS: 0.7u/0.2u; they act after the NMOS have decided (their mismatch gave 0.3 mV sigma)
XM5 OP ON VDD VDD sg13_lv_pmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM6 ON OP VDD VDD sg13_lv_pmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* reset PMOS: 0.5u restores about 20 fF from 0 V within a fraction of a ns
XR1 XP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2 XN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 OP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR4 ON SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- trim: per bit two inverters so both sides are driven through equal devices
* CPk = TkB (low when Tk = 1: side P unit inverted), CNk = not TkB (low when Tk = 0: side N unit inverted)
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
* bit k: 2^k fingers of 0.15u/0.13u, one device a side (minimum finger: the smallest switched unit the kit allows)
XC5P C5P XP C5P VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XC5N C5N XN C5N VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XC4P C4P XP C4P VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XC4N C4N XN C4N VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XC3P C3P XP C3P VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XC3N C3N XN C3N VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XC2P C2P XP C2P VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XC2N C2N XN C2N VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XC1P C1P XP C1P VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XC1N C1N XN C1N VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XC0P C0P XP C0P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC0N C0N XN C0N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* half-code units: one always off on P, one always on on N, so code 32 loads both sides with 32 inverted units
XCHP VDD XP VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCHN VSS XN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- output latch. OP and ON each drive one inverter whose state is the same at every SAE rise (input high),
* so their loads do not depend on the held DEC (a state-dependent load gave a few mV of hysteresis).
* A second inverter restores the active-low sense for the NAND SR latch: ON low (INP below INN) sets DEC = 1,
* OP low clears it, both high holds.
XB1 OPI OP VDD VSS sa_inv
XB2 ONI ON VDD VSS sa_inv
XB3 OPB OPI VDD VSS sa_inv
XB4 ONB ONI VDD VSS sa_inv
XL1 DEC ONB DECB VDD VSS sa_nand2
XL2 DECB OPB DEC VDD VSS sa_nand2

* ---- estimated wire loads (kit wire-load element)
XW1 XP VSS cparasitic c=0.5f
XW2 XN VSS cparasitic c=0.5f
XW3 OP VSS cparasitic c=0.3f
XW4 ON VSS cparasitic c=0.3f
XW5 GP VSS cparasitic c=0.3f
XW6 GN VSS cparasitic c=0.3f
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
