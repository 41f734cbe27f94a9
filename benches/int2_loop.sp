pawdsm int2_loop: second-integrator loop gain opened at the gates
.include ../design/pawdsm_loop.sp

* differential probes in series with the gates, g = s + vx, at zero until the code search is done
vxip g2ip s2ip dc 0 ac 0
vxin g2in s2in dc 0 ac 0 180
vxqp g2qp s2qp dc 0 ac 0
vxqn g2qn s2qn dc 0 ac 0 180

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
+ iip iin iqp iqn s2ip s2in s2qp s2qn g2ip g2in g2qp g2qn pawdsm_loop

.control
set num_threads=1
set bench = int2_loop
set snode = s2
set gnode = g2
.endc
.include loop_gain.sp
.end
