* a length that cannot be read
.subckt bad A VSS
XN1 A A VSS VSS sg13_lv_nmos w=3uu l=0.13u ng=3
.ends bad
