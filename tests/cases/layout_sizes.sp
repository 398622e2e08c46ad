* sizes in the forms a netlist writes them, one on a continued line
.subckt sizes A B VSS VDD
XN1 A B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XP1 A B VDD VDD sg13_lv_pmos w=6u
+ l=0.13u ng=6
XR1 A VSS VSS rhigh w=0.5e-6 l=24e-6
XW1 A VSS cparasitic c=0.5f
.ends sizes
