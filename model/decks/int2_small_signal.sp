pawdsm model int2: second integrators with their comparator loads, AC transfer and noise from v1
.include ../../benches/int2_loads.sp

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell on its own references, int1's bias outputs into diodes
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
xbias vdd vss vrefp vrefn vcm ib1i ib1q ibi ibq bias
xd1i ib1i ib1i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1q ib1q ib1q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* int1's outputs as balanced sources about its common mode, I driven first
vcentre centre 0 0.9
vdi di 0 dc 0 ac 1
vdq dq 0 dc 0 ac 0
eip v1ip centre dsi 0 0.5
ein v1in centre dsi 0 -0.5
eqp v1qp centre dsq 0 0.5
eqn v1qn centre dsq 0 -0.5

* dc servo on each channel's drive, since int2 alone has no DC feedback and a mismatch sample's
* offsets would rail it; the kilofarad capacitors keep it out of the AC and noise runs
bservoi dsi 0 v = v(di) - 10 * v(yfi)
bservoq dsq 0 v = v(dq) - 10 * v(yfq)
rservoi v2di yfi 1
cservoi yfi 0 1k
rservoq v2dq yfq 1
cservoq yfq 0 1k
ev2di v2di 0 v2ip v2in 1
ev2dq v2dq 0 v2qp v2qn 1

* capacitor code from the search on rcref (model.tuning)
vtune0 tune0 0 {tunelevel0}
vtune1 tune1 0 {tunelevel1}
vtune2 tune2 0 {tunelevel2}
vtune3 tune3 0 {tunelevel3}

xdut vdd vss vcm ibi ibq v1ip v1in v1qp v1qn sip sin sqp sqn sip sin sqp sqn v2ip v2in v2qp v2qn
+ tune0 tune1 tune2 tune3 int2

* comparator loads, their v1 inputs at rest
vv1 v1 0 0.9

.control
set num_threads=1

* every ota2 output at rest within 0.1 V of 0.9 V
op
let outputs = vector(4)
let outputs[0] = v(v2ip)
let outputs[1] = v(v2in)
let outputs[2] = v(v2qp)
let outputs[3] = v(v2qn)
print outputs
let spread = vecmax(abs(outputs - 0.9))
if spread > 0.1
  echo "model int2: an OTA output rests $&spread V from 0.9 V, outside its swing"
  quit 1
end

* 2x2 transfer, one channel driven at a time
* The sweep spans whole decades, since otherwise ngspice stretches its step and the
* points miss those of the noise sweep, where the gains are needed again.
ac dec 20 1k 100meg
let v2i = v(v2ip) - v(v2in)
let v2q = v(v2qp) - v(v2qn)
wrdata int2_drive_i.txt v2i v2q
alter @vdi[acmag] = 0
alter @vdq[acmag] = 1
ac dec 20 1k 100meg
let v2i = v(v2ip) - v(v2in)
let v2q = v(v2qp) - v(v2qn)
wrdata int2_drive_q.txt v2i v2q

* output noise of each channel, every device's share listed
* noise leaves its integrated plot current and numbers its plots unevenly, so the
* density plot is reached as the previous one
set filetype = ascii
noise v(v2ip, v2in) vdi dec 10 1k 1meg 1
setplot previous
write int2_noise_i.raw
noise v(v2qp, v2qn) vdq dec 10 1k 1meg 1
setplot previous
write int2_noise_q.raw
quit
.endc
.end
