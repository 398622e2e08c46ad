* bias: start-up of the sense amplifier's bias
* How it works: three copies of sense_amp, SAE low: supply ramped from 0 in 1 us, in 10 us, and held at VDD
* from the start (its operating point is the reference). Read at 11 us, 1 us after the slower ramp ends.
VA va 0 PWL(0 0 1u {vdd})
VB vb 0 PWL(0 0 10u {vdd})
VC vc 0 {vdd}
* inputs at the supply, RD = 0, code 42
XA va va va 0 0 va 0 va 0 va 0 deca va 0 sense_amp
XB vb vb vb 0 0 vb 0 vb 0 vb 0 decb vb 0 sense_amp
XC vc vc vc 0 0 vc 0 vc 0 vc 0 decc vc 0 sense_amp
* output latches set, so that no copy starts with its latch at mid-rail
.ic v(deca)=0 v(decb)=0 v(decc)=0
.control
tran 20n 11u
meas tran ia find i(va) at=11u
meas tran ib find i(vb) at=11u
meas tran ic find i(vc) at=11u
meas tran vba find v(xa.vb) at=11u
meas tran vbb find v(xb.vb) at=11u
meas tran vbc find v(xc.vb) at=11u
* supply current with SAE low: bias, trickle and leakage
let i_ramp1_ua = -ia * 1e6
let i_ramp10_ua = -ib * 1e6
let i_held_ua = -ic * 1e6
* bias node against the held copy's
let vb_held_mv = vbc * 1e3
let vb_ramp1_mv = vba * 1e3
let vb_ramp10_mv = vbb * 1e3
let start_error_mv = max(abs(vba - vbc), abs(vbb - vbc)) * 1e3
* lowest bias node of the three: a dead bias (VB near 0 in every copy) fails here
let vb_least_mv = min(min(vba, vbb), vbc) * 1e3
print i_ramp1_ua i_ramp10_ua i_held_ua vb_held_mv vb_ramp1_mv vb_ramp10_mv start_error_mv vb_least_mv
.endc
