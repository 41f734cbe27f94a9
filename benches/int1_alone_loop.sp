pawdsm int1_alone_loop: first-integrator loop gain opened at the gates, int1 the only listed cell
* The neighbours of int1 are not cells of this configuration, so their schematics come in here.
.include ../design/bias.sp
.include ../design/int2.sp
.include ../design/comparator.sp
.include ../design/clock.sp
.include ../design/dac.sp
.include ../design/pawdsm_loop.sp

* differential probes in series with the gates, g = s + vx, at zero until the code search is done
vxip g1ip iip dc 0 ac 0
vxin g1in iin dc 0 ac 0 180
vxqp g1qp iqp dc 0 ac 0
vxqn g1qn iqn dc 0 ac 0 180

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
+ g1ip g1in g1qp g1qn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn pawdsm_loop

* The margin must hold at the searched code and two codes either side, since the code found at
* one end of the temperature range stays in use at the other.
.control
set num_threads=1
set bench = int1_loop
set snode = i
set gnode = g1
set codesteps = ( -2 -1 0 1 2 )
.endc
.include loop_gain.sp
.end
