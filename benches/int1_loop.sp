pawdsm int1_loop: first-integrator loop gain opened at the I gate
.include ../design/pawdsm_loop.sp
.include loop_setup.sp

* differential probe in series with the I gates, g = s + vx
vxp g1ip iip dc 0 ac 0.5
vxn g1in iin dc 0 ac 0.5 180

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ g1ip g1in iqp iqn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn pawdsm_loop

.control
set num_threads=1
op
let outputs = vector(8)
let outputs[0] = v(xdut.v1ip)
let outputs[1] = v(xdut.v1in)
let outputs[2] = v(xdut.v1qp)
let outputs[3] = v(xdut.v1qn)
let outputs[4] = v(xdut.v2ip)
let outputs[5] = v(xdut.v2in)
let outputs[6] = v(xdut.v2qp)
let outputs[7] = v(xdut.v2qn)
print outputs
let worst = vecmax(abs(outputs - 0.9))
echo "op_offset_v = $&worst"
if worst > 0.1
  echo "int1_loop: an OTA output rests $&worst V from 0.9 V, outside its swing"
  quit 1
end

ac dec 40 10k 2g
let loop = -(v(iip) - v(iin)) / (v(g1ip) - v(g1in))
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when gain=0 fall=last
meas ac phasecross find phase at=$&crossover
let margin = 180 + phasecross
let dcgain = gain[0]
let crossovermhz = crossover / 1e6
echo "crossover_mhz = $&crossovermhz"
echo "loop_dc_db = $&dcgain"
echo "pm_deg = $&margin"
quit
.endc
.end
