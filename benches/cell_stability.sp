* Bitcell stability margins
* How it works: one bitcell alone with the column's access conditions, for runs under mismatch (one cell a sample).
* read     word line high, both bitlines at precharge (VDD): N-curve of each storage node (a source forcing
*          the node, its current against its level); the margin of the stored low node is the distance from
*          its stable level to the trip point, the smaller of the two sides.
* disturb  word line high, the stored high node's bitline at its lowest compute level (0.45 VDD below VDD,
*          the column's swing budget at count 16), the other at VDD: distance of the stored high node from
*          the trip point, the smaller of the two sides.
* write    word line high, one bitline held at VDD and the other ramped slowly from VDD to 0 V, the write
*          driver's levels: the bitline level at which the stored high node falls through VDD / 2, for each
*          side; the smaller is the margin over the driver's 0 V.
* Each N-curve runs to 0.1 V above VDD, so the stable high level at VDD is a crossing inside the sweep.
* Bitlines and word line through 1 kOhm, about the precharge and driver devices' resistance.
VDD vdd 0 {vdd}
VWL swl 0 DC {vdd} PWL(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0 11n 0 11.05n {vdd} 69n {vdd} 69.05n 0
+ 71n 0 71.05n {vdd} 130n {vdd})
RWL swl wl 1k
* write: BL low at 1 ns (Q = 0), then BLB ramps down (writes QB = 0); BL ramps down from 71 ns (writes Q = 0)
VBL sbl 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0 8n 0 8.05n {vdd} 71n {vdd} 121n 0 130n 0)
RBL sbl bl 1k
VBLB sblb 0 DC {vdd} PWL(0 {vdd} 11n {vdd} 61n 0 69n 0 69.05n {vdd} 130n {vdd})
RBLB sblb blb 1k
XC wl bl blb vdd 0 bitcell
* node forcing for the N-curves: 1 mOhm in a curve, 1e15 Ohm otherwise
VQ fq 0 DC 0
RQ fq xc.q 1e15
VQB fqb 0 DC 0
RQB fqb xc.qb 1e15
.control
set num_threads=1
* ---- write (transient), Q and QB free
tran 20p 130n
let vdd0 = v(vdd)[0]
set svdd = "$&vdd0"
let vlow = 0.55 * vdd0
set svlow = "$&vlow"
let vtop = vdd0 + 0.1
set svtop = "$&vtop"
let vh = vdd0 / 2
let t_q0 = -1
let t_qb0 = -1
meas tran t_qb0 when v(xc.qb)=$&vh fall=1 from=11n to=69n
meas tran t_q0 when v(xc.q)=$&vh fall=1 from=71n to=130n
let write_qb_mv = 0
let write_q_mv = 0
if t_qb0 > 0
  meas tran vblb_flip find v(blb) at=$&t_qb0
  let write_qb_mv = vblb_flip * 1e3
end
if t_q0 > 0
  meas tran vbl_flip find v(bl) at=$&t_q0
  let write_q_mv = vbl_flip * 1e3
end
let write_mv = write_q_mv
if write_qb_mv < write_mv
  let write_mv = write_qb_mv
end
set write_mv = "$&write_mv"
set write_q_mv = "$&write_q_mv"
set write_qb_mv = "$&write_qb_mv"
* ---- read: both bitlines at VDD, N-curve of Q, then of QB
alter RQ 1e-3
dc VQ 0 $svtop 2m
let a = -1
let b = -1
let c = -1
meas dc a when i(vq)=0 cross=1
meas dc b when i(vq)=0 cross=2
meas dc c when i(vq)=0 cross=3
let read_q_mv = 0
let high_q_mv = 0
if a >= 0 & b > a
  let read_q_mv = (b - a) * 1e3
end
if b >= 0 & c > b
  let high_q_mv = (c - b) * 1e3
end
set read_q_mv = "$&read_q_mv"
set high_q_mv = "$&high_q_mv"
alter RQ 1e15
alter RQB 1e-3
dc VQB 0 $svtop 2m
let a = -1
let b = -1
let c = -1
meas dc a when i(vqb)=0 cross=1
meas dc b when i(vqb)=0 cross=2
meas dc c when i(vqb)=0 cross=3
let read_qb_mv = 0
let high_qb_mv = 0
if a >= 0 & b > a
  let read_qb_mv = (b - a) * 1e3
end
if b >= 0 & c > b
  let high_qb_mv = (c - b) * 1e3
end
let read_mv = $read_q_mv
if read_qb_mv < read_mv
  let read_mv = read_qb_mv
end
set read_mv = "$&read_mv"
set read_qb_mv = "$&read_qb_mv"
set high_qb_mv = "$&high_qb_mv"
* ---- disturb: BLB at its lowest compute level beside a stored high QB, then BL beside a stored high Q
alter @vblb[dc] = $svlow
dc VQB 0 $svtop 2m
let a = -1
let b = -1
let c = -1
meas dc a when i(vqb)=0 cross=1
meas dc b when i(vqb)=0 cross=2
meas dc c when i(vqb)=0 cross=3
let disturb_qb_mv = 0
if b >= 0 & c > b
  let disturb_qb_mv = (c - b) * 1e3
end
set disturb_qb_mv = "$&disturb_qb_mv"
alter @vblb[dc] = $svdd
alter @vbl[dc] = $svlow
alter RQB 1e15
alter RQ 1e-3
dc VQ 0 $svtop 2m
let a = -1
let b = -1
let c = -1
meas dc a when i(vq)=0 cross=1
meas dc b when i(vq)=0 cross=2
meas dc c when i(vq)=0 cross=3
let disturb_q_mv = 0
if b >= 0 & c > b
  let disturb_q_mv = (c - b) * 1e3
end
let disturb_mv = disturb_q_mv
if $disturb_qb_mv < disturb_mv
  let disturb_mv = $disturb_qb_mv
end
set disturb_mv = "$&disturb_mv"
set disturb_q_mv = "$&disturb_q_mv"
echo "read_mv = $read_mv"
echo "disturb_mv = $disturb_mv"
echo "write_mv = $write_mv"
echo "read_q_mv = $read_q_mv"
echo "read_qb_mv = $read_qb_mv"
echo "high_q_mv = $high_q_mv"
echo "high_qb_mv = $high_qb_mv"
echo "disturb_q_mv = $disturb_q_mv"
echo "disturb_qb_mv = $disturb_qb_mv"
echo "write_q_mv = $write_q_mv"
echo "write_qb_mv = $write_qb_mv"
.endc
.end
