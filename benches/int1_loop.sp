pawdsm int1_loop: first-integrator loop gain opened at the gates
.include ../design/pawdsm_loop.sp

* differential probes in series with the gates, g = s + vx, at zero until the code search is done
vxip g1ip iip dc 0 ac 0
vxin g1in iin dc 0 ac 0 180
vxqp g1qp iqp dc 0 ac 0
vxqn g1qn iqn dc 0 ac 0 180

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
+ g1ip g1in g1qp g1qn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn pawdsm_loop

.control
set num_threads=1
set bench = int1_loop
set snode = i
set gnode = g1
.endc
.include loop_gain.sp
.end
