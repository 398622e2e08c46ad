* a deck without the models' corner lines
.temp 27
.param vdd=1.0
