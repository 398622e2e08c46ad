* a cell in the form ngspice reads: kit models as subcircuits, an own subcircuit, a wire load
.subckt cellx A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XC1 Y VSS cap_cmim w=5.6u l=5.6u
XI1 n1 B VDD VSS own_inv
XW1 Y VSS cparasitic c=0.5f
.ends cellx
