int2 output common mode after a 10 mv step of vcm

vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vv1 v1 0 0.9
vstep vcm v1 pwl(0 0 2u 0 2.0002u 10m)

* bias cell on its own references, spare outputs into diodes
vrp vrp 0 pwl(0 0 0.5u 1.4)
vrn vrn 0 pwl(0 0 0.5u 0.4)
rrp vrp vrefp 50
rrn vrn vrefn 50
xbias vdd vss vrefp vrefn vcmbias ib1i ib1q ibi ibq bias
xd1i ib1i ib1i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1q ib1q ib1q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xdut vdd vss vcm ibi ibq v1 v1 v1 v1 sip sin sqp sqn sip sin sqp sqn v2ip v2in v2qp v2qn
+ tune0 tune1 tune2 tune3 int2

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
* TMAX 0.25 ns with the default reltol: halved, the overshoot moved by 0.03 % at ff_hot on the tuned banks
save v(v2ip) v(v2in) v(v2qp) v(v2qn)
tran 0.5n 3u 0 0.25n
let vocmi = (v(v2ip)+v(v2in))/2
let vocmq = (v(v2qp)+v(v2qn))/2
wrdata cm_step.txt vocmi vocmq
quit
.endc
.end
