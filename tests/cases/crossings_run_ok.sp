* run at ss, 1 V, -20 C, res wcs, cap wcs, hbt wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option seed=1
.temp -20.0
.param vdd=1.0
