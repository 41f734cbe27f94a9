pawdsm switch: largest bank switches of int1 and int2 against their closed-loop time constants
.include ../design/pawdsm_loop.sp

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 0

* clock held low, so the DAC rests in its return-to-zero state
vclk clksrc 0 0
rclk clksrc clk 50

* mixer source impedance, and a current into I for the switch reading
rnri iip iin 20k noisy=0
cnri iip iin 5p
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p
iac iin iip dc 0 ac 0

* probes at the I gates, Q gates joined to their summing nodes
vx1p g1ip iip dc 0 ac 0
vx1n g1in iin dc 0 ac 0 180
vx2p g2ip s2ip dc 0 ac 0
vx2n g2in s2in dc 0 ac 0 180

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
+ g1ip g1in iqp iqn s2ip s2in s2qp s2qn g2ip g2in s2qp s2qn pawdsm_loop

* capacitor code from the search
vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include rc_search.sp

.control
set num_threads=1

* every OTA output at rest within 0.1 V of 0.9 V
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
let spread = vecmax(abs(outputs - 0.9))
echo "op_offset_v = $&spread"
if spread > 0.1
  echo "switch: an OTA output rests $&spread V from 0.9 V, outside its swing"
  quit 1
end

* crossover of each loop at the searched code
alter @vx1p[acmag] = 0.5
alter @vx1n[acmag] = 0.5
ac dec 20 5meg 1g
let loop = -(v(iip) - v(iin)) / (v(g1ip) - v(g1in))
wrdata loop_int1.txt loop
alter @vx1p[acmag] = 0
alter @vx1n[acmag] = 0
alter @vx2p[acmag] = 0.5
alter @vx2n[acmag] = 0.5
ac dec 20 5meg 1g
let loop = -(v(s2ip) - v(s2in)) / (v(g2ip) - v(g2in))
wrdata loop_int2.txt loop

* The largest branch conducts only from code 8 up, so tune3 is forced high for the reading. With
* both loops closed, the branch current through the bottom plate, jw Cb (out - plate), crosses the
* switch, so (plate - summing node) over (out - plate) is jw Rsw Cb, whatever the drawn Cb.
alter @vx2p[acmag] = 0
alter @vx2n[acmag] = 0
alter @iac[acmag] = 10u
alter vtune3 dc = $&supply
set spot = 10e6
ac lin 1 $spot $spot
let ratio1 = (v(xdut.xint1.pip3) - v(iip)) / (v(xdut.v1in) - v(xdut.xint1.pip3))
let ratio2 = (v(xdut.xint2.pip3) - v(s2ip)) / (v(xdut.v2in) - v(xdut.xint2.pip3))
let tau1 = imag(ratio1) / (2 * pi * real(frequency)) * 1e12
let tau2 = imag(ratio2) / (2 * pi * real(frequency)) * 1e12
echo "int1_switch_ps = $&tau1"
echo "int2_switch_ps = $&tau2"
echo "$&tau1 $&tau2" > switch.txt
quit
.endc
.end
