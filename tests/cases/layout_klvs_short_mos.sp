* a kit MOS with three nets (its bulk left out)
.subckt celly A Y VSS
XN1 Y A VSS sg13_lv_nmos w=0.3u l=0.13u
.ends celly
