* run at sf, 1 V, -20 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.temp -20.0
.param vdd=1.0
.param vdd=1.32
