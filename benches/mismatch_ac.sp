pawdsm mismatch_ac: int1 and int2 of both channels at +500 kHz, clock held
.include design/pawdsm.sp

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 {dacrange}

* clock held low, so the DAC rests in its return-to-zero state
vclk clksrc 0 0
rclk clksrc clk 50

* mixer as a Norton source, a tone at +500 kHz: Q lags I by 90 degrees
iini iin iip dc 0 ac 1 0
rnri iip iin 20k noisy=0
cnri iip iin 5p
iinq iqn iqp dc 0 ac 1 -90
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p

* capacitor code from the search on rcref (model.tuning), rcref on its own pins at rest
vtune0 tune0 0 {tunelevel0}
vtune1 tune1 0 {tunelevel1}
vtune2 tune2 0 {tunelevel2}
vtune3 tune3 0 {tunelevel3}
vcal cal 0 0
vrc rc 0 0.9

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq tune0 tune1 tune2 tune3 cal cal cal cal rc rc pawdsm

* dc servo in place of the loop's average feedback
* With the clock held the loop is open at DC, and in a mismatch sample int2 amplified the
* offsets until its outputs rested 0.29 V from vcm. The servo draws the input current that
* holds each comparator's input at its threshold, as the bits do on average, and the
* kilofarad capacitors keep it out of the AC run.
bservoi yi 0 v = v(xdut.xloop.v1ip) - v(xdut.xloop.v1in) + {weighti} * (v(xdut.xloop.v2ip) - v(xdut.xloop.v2in)) - {offseti}
bservoq yq 0 v = v(xdut.xloop.v1qp) - v(xdut.xloop.v1qn) + {weightq} * (v(xdut.xloop.v2qp) - v(xdut.xloop.v2qn)) - {offsetq}
rservoi yi yfi 1
cservoi yfi 0 1k
rservoq yq yfq 1
cservoq yfq 0 1k
* The servo current is bounded to 10 uA, a fifth of the 50 uA full scale and far above what
* the offsets draw, with 10 mS at zero; as a plain 0.1 S transconductance it let
* Newton settle mismatch samples of the tuned circuit where it forced one channel's summing
* nodes to -0.3 and 6.2 V and its ota1 outputs to 0.63 V.
bservoci iip iin i = 10u * tanh(v(yfi) / 1m)
bservocq iqp iqn i = 10u * tanh(v(yfq) / 1m)

* Every OTA output starts at vcm: with the clock held and the servo, the operating point is not
* unique, and at several codes Newton settled one ota1 with both outputs near 0.65 V (tt,
* tuned circuit, schematic), which the check below rejects.
.nodeset v(xdut.xloop.v1ip)=0.9 v(xdut.xloop.v1in)=0.9 v(xdut.xloop.v1qp)=0.9 v(xdut.xloop.v1qn)=0.9
.nodeset v(xdut.xloop.v2ip)=0.9 v(xdut.xloop.v2in)=0.9 v(xdut.xloop.v2qp)=0.9 v(xdut.xloop.v2qn)=0.9

.control
set num_threads=1

* every OTA output at rest within 0.1 V of 0.9 V
op
let outputs = vector(8)
let outputs[0] = v(xdut.xloop.v1ip)
let outputs[1] = v(xdut.xloop.v1in)
let outputs[2] = v(xdut.xloop.v1qp)
let outputs[3] = v(xdut.xloop.v1qn)
let outputs[4] = v(xdut.xloop.v2ip)
let outputs[5] = v(xdut.xloop.v2in)
let outputs[6] = v(xdut.xloop.v2qp)
let outputs[7] = v(xdut.xloop.v2qn)
let spread = vecmax(abs(outputs - 0.9))
let servoi = 10u * tanh(v(yi) / 1m) * 1e6
let servoq = 10u * tanh(v(yq) / 1m) * 1e6
echo "op_offset_v = $&spread"
echo "servo_i_ua = $&servoi"
echo "servo_q_ua = $&servoq"
if spread > 0.1
  echo "mismatch_ac: an OTA output rests $&spread V from 0.9 V, outside its swing"
  quit 1
end

ac lin 3 450k 550k
let v1i = v(xdut.xloop.v1ip) - v(xdut.xloop.v1in)
let v1q = v(xdut.xloop.v1qp) - v(xdut.xloop.v1qn)
let v2i = v(xdut.xloop.v2ip) - v(xdut.xloop.v2in)
let v2q = v(xdut.xloop.v2qp) - v(xdut.xloop.v2qn)
wrdata transfer.txt v1i v1q v2i v2q
quit
.endc

.end
