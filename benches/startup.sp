bias start-up after a supply ramp

.csparam tend = {ramp_us*1e-6 + 10e-6}
.csparam tfrom = {ramp_us*1e-6 + 8e-6}
.csparam tstep = {(ramp_us + 10)*1e-9}

* references
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50

* copy on a ramped supply
vramp vddr 0 pwl(0 0 {ramp_us*1u} {vdd})
xr vddr 0 vrefp vrefn vcmr r1 r2 r3 r4 bias
vmr r1 rd1 0
xrd1 rd1 rd1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2 r2 r2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd3 r3 r3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd4 r4 r4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy started in its operating state
vsteady vdds 0 {vdd}
xs vdds 0 vrefp vrefn vcms s1 s2 s3 s4 bias
vms s1 sd1 0
xsd1 sd1 sd1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd2 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd3 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd4 s4 s4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(xs.ng)=0.74 v(xs.pg)=0.9 v(xs.st)=0.02 v(xs.ns)=0.14

.control
set num_threads=1
save i(vmr) i(vms)
tran $&tstep $&tend
meas tran iramp avg i(vmr) from=$&tfrom to=$&tend
meas tran isteady avg i(vms) from=$&tfrom to=$&tend
let current_ratio = iramp/isteady
print current_ratio
quit
.endc

.end
