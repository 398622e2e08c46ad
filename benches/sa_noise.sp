* Sense amplifier noise estimate
* How it works: ngspice has no periodic noise analysis, so this is an estimate from .noise. The first stage is
* frozen at its operating point in the middle of integration: SAE high, both inputs at the count's level, the
* integration nodes XP, XN and the latch nodes OP, ON held at the mean levels that a transient finds there, through
* large inductors (a short for the operating point, open at the frequencies of the analysis). The output noise
* between XP and XN is referred to INP through the pair's gain (ngspice's input noise) and integrated from 1 Hz to
* the integrating stage's bandwidth 1 / (2 t_int), t_int the time from SAE rising to the latch nodes falling by a
* tenth of VDD at equal inputs, code 32.
.param cnt=0
* count n: inputs at VDD - n steps, step = min(30 mV, 0.45 VDD / 16) as in the offset bench
.param ncount={cnt}
.param vin={vdd - ncount * min(0.030, 0.45 * vdd / 16)}
.csparam vin={vin}
* inputs: the bench's level through 1 kOhm onto a bitline's load
VINP sp 0 DC {vin} AC 1
RSP sp inp 1k
XCP inp 0 cparasitic c=86f
VINR sr 0 DC {vin}
RSR sr inr 1k
XCR inr 0 cparasitic c=86f
VDD vdd 0 {vdd}
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo
* SAE through a kit buffer: a step for the transient, then VDD for the operating point of .noise
VSAE saes 0 DC 0 PULSE(0 {vdd} 1n 50p 50p 10n 20n)
RSAE saes saer 100
XSAEB sae saer vdd 0 sg13g2_buf_2
XDUT inp inr inp lo sae hi lo lo lo lo lo dec vdd 0 sense_amp
* holds for the operating point: 1 Ohm in the noise analysis, 1e15 Ohm in the transient
* (there also 1 nH: 1 GH stopped the transient's first steps at count 0, timestep too small)
LXP xdut.xp lxp 1e9
RXP lxp hxp 1
VXP hxp 0 DC {vdd}
LXN xdut.xn lxn 1e9
RXN lxn hxn 1
VXN hxn 0 DC {vdd}
LOP xdut.op lop 1e9
ROP lop hop 1
VOP hop 0 DC {vdd}
LON xdut.on lon 1e9
RON lon hon 1
VON hon 0 DC {vdd}
.control
set num_threads=1
* transient with the holds open: integration time and the levels in the middle of integration
alter RXP 1e15
alter RXN 1e15
alter ROP 1e15
alter RON 1e15
alter LXP 1e-9
alter LXN 1e-9
alter LOP 1e-9
alter LON 1e-9
tran 5p 4n
let vh = v(vdd)[0] / 2
meas tran t_sae when v(sae)=$&vh rise=1
let vend = 0.9 * v(vdd)[0]
meas tran t_end when v(xdut.op)=$&vend fall=1
let t_int = t_end - t_sae
let t_mid = t_sae + t_int / 2
meas tran v_xp find v(xdut.xp) at=$&t_mid
meas tran v_xn find v(xdut.xn) at=$&t_mid
meas tran v_op find v(xdut.op) at=$&t_mid
meas tran v_on find v(xdut.on) at=$&t_mid
let t_int_ps = t_int * 1e12
let bw = 1 / (2 * t_int)
let vdd0 = v(vdd)[0]
set svdd = "$&vdd0"
set fbw = "$&bw"
print t_int_ps v_xp v_xn v_op v_on
* the holds at those levels; noise referred to INP through the pair's gain (SAE high at its DC level)
alter @vsae[dc] = $svdd
* both sides at their mean level: a decision at the trip point, offset trimmed, leaves them alike
let vxm = (v_xp + v_xn) / 2
let vom = (v_op + v_on) / 2
alter @vxp[dc] = $&vxm
alter @vxn[dc] = $&vxm
alter @vop[dc] = $&vom
alter @von[dc] = $&vom
alter LXP 1e9
alter LXN 1e9
alter LOP 1e9
alter LON 1e9
alter RXP 1
alter RXN 1
alter ROP 1
alter RON 1
op
* the pair's current, from the holds
let i_pair_ua = (i(vxp) + i(vxn)) * 1e6
print i_pair_ua
noise v(xdut.xp, xdut.xn) vinp dec 20 1 $fbw
setplot noise2
let vn_in_uv = inoise_total * 1e6
let vn_out_mv = onoise_total * 1e3
print vn_in_uv vn_out_mv
* the same from 1 kHz: slower noise moves the offset between searches, as drift does
noise v(xdut.xp, xdut.xn) vinp dec 20 1k $fbw
setplot noise4
let vn_in_1k_uv = inoise_total * 1e6
print vn_in_1k_uv
.endc
.end
