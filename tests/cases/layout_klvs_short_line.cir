* an extracted MOS line that names too few nets
.SUBCKT rowy S G
M$1 S G S sg13_lv_nmos
.ENDS rowy
