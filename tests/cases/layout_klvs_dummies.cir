* a netlist as the kit's LVS deck extracts it: two dummies at a row's ends (drain, gate and source on S), one
* device whose drain and source only are joined (kept), one ordinary device
.SUBCKT rowx S G D VSS
M$1 S S S VSS sg13_lv_nmos L=0.18u W=1u AS=0.34p AD=0.19p PS=2.68u PD=1.38u
+ rfmode=0
M$2 D G S VSS sg13_lv_nmos L=0.18u W=1u AS=0.19p AD=0.19p PS=1.38u PD=1.38u
+ rfmode=0
M$3 D VSS D VSS sg13_lv_nmos L=0.18u W=1u AS=0.19p AD=0.19p PS=1.38u PD=1.38u
+ rfmode=0
M$4 S S S VSS sg13_lv_nmos L=0.18u W=1u AS=0.19p AD=0.34p PS=1.38u PD=2.68u
+ rfmode=0
.ENDS rowx
