pawdsm startup: bias and integrators after a supply ramp, clock held
.include ../design/pawdsm.sp

.csparam tend = {ramp_us*1e-6 + 10e-6}
.csparam tfrom = {ramp_us*1e-6 + 8e-6}
.csparam tstep = {(ramp_us + 10)*1e-9}

* capacitor code 6 (tt) for both copies: the figures are read after the transients, where the
* loop capacitors carry no current, so no code search is run; rcref's pins grounded
vtune0 tune0 0 0
vtune1 tune1 0 {vdd}
vtune2 tune2 0 {vdd}
vtune3 tune3 0 0

* copy on a ramped supply, references ramped with it
vramp vddr 0 pwl(0 0 {ramp_us*1u} {vdd})
vrpr vrpr 0 pwl(0 0 {ramp_us*1u} 1.4)
vrnr vrnr 0 pwl(0 0 {ramp_us*1u} 0.4)
rrpr vrpr vrefpr 50
rrnr vrnr vrefnr 50
vclkr clkr0 0 0
rclkr clkr0 clkr 50
xr vddr 0 iipr iinr iqpr iqnr vrefpr vrefnr clkr 0 bir bqr tune0 tune1 tune2 tune3 0 0 0 0 0 0 pawdsm

* mixer norton impedance, no signal
rnir iipr iinr 20k
cnir iipr iinr 5p
rnqr iqpr iqnr 20k
cnqr iqpr iqnr 5p

* copy started in its operating state
vdds vdds 0 {vdd}
vrps vrps 0 1.4
vrns vrns 0 0.4
rrps vrps vrefps 50
rrns vrns vrefns 50
vclks clks0 0 0
rclks clks0 clks 50
xs vdds 0 iips iins iqps iqns vrefps vrefns clks 0 bis bqs tune0 tune1 tune2 tune3 0 0 0 0 0 0 pawdsm
rnis iips iins 20k
cnis iips iins 5p
rnqs iqps iqns 20k
cnqs iqps iqns 5p
* A nodeset, not an .ic: held at these tt values, the operating point at ss_cold failed gmin and
* source stepping and took ngspice's transient fallback (about 110 CPU-seconds); as a nodeset it
* converges by gmin stepping to the copy's own operating point.
.nodeset v(xs.xloop.xbias.ng)=0.74 v(xs.xloop.xbias.pg)=0.9 v(xs.xloop.xbias.st)=0.02 v(xs.xloop.xbias.ns)=0.14

* output common modes of the ramped copy against its vcm
.control
set num_threads=1
save v(xr.xloop.xbias.ns) v(xs.xloop.xbias.ns) v(xr.xloop.vcm)
+ v(xr.xloop.v1ip) v(xr.xloop.v1in) v(xr.xloop.v1qp) v(xr.xloop.v1qn)
+ v(xr.xloop.v2ip) v(xr.xloop.v2in) v(xr.xloop.v2qp) v(xr.xloop.v2qn)
tran $&tstep $&tend 0 $&tstep

* the core current is the voltage across the core resistor, the same in both copies
meas tran coreramp avg v(xr.xloop.xbias.ns) from=$&tfrom to=$&tend
meas tran coresteady avg v(xs.xloop.xbias.ns) from=$&tfrom to=$&tend
let current_ratio = coreramp / coresteady
print current_ratio

let vcm = v(xr.xloop.vcm)
let d1i = (v(xr.xloop.v1ip) + v(xr.xloop.v1in)) / 2 - vcm
let d1q = (v(xr.xloop.v1qp) + v(xr.xloop.v1qn)) / 2 - vcm
let d2i = (v(xr.xloop.v2ip) + v(xr.xloop.v2in)) / 2 - vcm
let d2q = (v(xr.xloop.v2qp) + v(xr.xloop.v2qn)) / 2 - vcm
meas tran int1_i_cm_v avg d1i from=$&tfrom to=$&tend
meas tran int1_q_cm_v avg d1q from=$&tfrom to=$&tend
meas tran int2_i_cm_v avg d2i from=$&tfrom to=$&tend
meas tran int2_q_cm_v avg d2q from=$&tfrom to=$&tend
let offsets = vector(4)
let offsets[0] = int1_i_cm_v
let offsets[1] = int1_q_cm_v
let offsets[2] = int2_i_cm_v
let offsets[3] = int2_q_cm_v
let cm_offset_v = vecmax(abs(offsets))
print cm_offset_v
quit
.endc

.end
