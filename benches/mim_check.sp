* MIM capacitor check
* How it works: the kit's cap_cmim of the precharge (5.6 x 5.6 um) in AC at 100 kHz and 0 V bias, the kit's
* measurement condition for its area and perimeter capacitance. The capacitance is read from the imaginary part of
* the current; benches/crossings.py compares it with the documented value at the run's cap corner and temperature.
* A second capacitor of twice the side separates the area and perimeter parts; a third, biased at the supply
* (a precharged bitline's level), shows any voltage dependence.
.param side=5.6u
VA a 0 DC 0 AC 1
XC1 a 0 cap_cmim w={side} l={side}
VB b 0 DC 0 AC 1
XC2 b 0 cap_cmim w={2*side} l={2*side}
VV v 0 DC {vdd} AC 1
XC3 v 0 cap_cmim w={side} l={side}
.control
set num_threads=1
ac lin 1 100k 100k
let c1 = -imag(i(va)) / (2 * pi * 1e5)
let c2 = -imag(i(vb)) / (2 * pi * 1e5)
let c3 = -imag(i(vv)) / (2 * pi * 1e5)
let c_vdd_ff = c3 * 1e15
let c_ff = c1 * 1e15
let c2_ff = c2 * 1e15
* area and perimeter parts from the two sizes (side s and 2s): C = a s^2 + 4 p s
let s_um = 5.6
let area_ff_um2 = (c2_ff - 2 * c_ff) / (2 * s_um * s_um)
let perim_af_um = (4 * c_ff - c2_ff) / (8 * s_um) * 1e3
print c_ff c2_ff c_vdd_ff area_ff_um2 perim_af_um
.endc
.end
