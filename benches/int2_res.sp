pawdsm int2_res: int2's complex resonance, the second noise-transfer zero
* A positive-frequency drive of int2's v1 inputs (Q lags I by 90 degrees) from int1's common
* mode; the complex output v2 peaks where the cross-coupling resonates.

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell on its own references, spare outputs into diodes
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
xbias vdd vss vrefp vrefn vcm ib1i ib1q ibi ibq bias
xd1i ib1i ib1i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1q ib1q ib1q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* int1's outputs as ideal sources at vcm
vip v1ip 0 dc 0.9 ac 0.5 0
vin v1in 0 dc 0.9 ac 0.5 180
vqp v1qp 0 dc 0.9 ac 0.5 -90
vqn v1qn 0 dc 0.9 ac 0.5 90

xdut vdd vss vcm ibi ibq v1ip v1in v1qp v1qn sip sin sqp sqn sip sin sqp sqn v2ip v2in v2qp v2qn
+ tune0 tune1 tune2 tune3 int2

* comparator loads, their v1 inputs at rest
vv1 v1 0 0.9
.include int2_loads.sp

* rcref in place in an unpowered int1, every other pin grounded so that its operating point is zero
xrcref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cal0 cal1 cal2 cal3 rcp rcn int1

* capacitor code from the search
vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include rc_search.sp

.control
set num_threads=1
* 400 points a decade place the peak within 0.6 % before interpolation
ac dec 400 100k 3meg
let v2 = (v(v2ip) - v(v2in)) + j(1) * (v(v2qp) - v(v2qn))
let magnitude = mag(v2)
wrdata response.txt magnitude
quit
.endc
.end
