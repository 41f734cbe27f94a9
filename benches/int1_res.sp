pawdsm int1_res: int1's complex resonance, the first noise-transfer zero, at the searched code
* A positive-frequency Norton drive (Q lags I by 90 degrees) into int1's summing nodes across the
* mixer's 20 kohm and 5 pF; the complex output v1 peaks where the cross-coupling resonates.
.include ../design/bias.sp
.include ../design/int2.sp
.include ../design/clock.sp
.include ../design/dac.sp

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell on its own references
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 0
xbias vdd vss vrefp vrefn vcm ib1i ib1q ib2i ib2q bias

* Drive and mixer source impedance. The drive starts at zero and is raised after the code
* search, whose AC run on rcref would otherwise see int1's response to it.
iip 0 sip dc 0 ac 0 0
iin 0 sin dc 0 ac 0 180
iqp 0 sqp dc 0 ac 0 -90
iqn 0 sqn dc 0 ac 0 90
rnri sip sin 20k noisy=0
cnri sip sin 5p
rnrq sqp sqn 20k noisy=0
cnrq sqp sqn 5p

xdut vdd vss vcm ib1i ib1q sip sin sqp sqn sip sin sqp sqn v1ip v1in v1qp v1qn
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn int1

* int2 closes its own loop, so R2 loads v1 into summing nodes held at vcm. Sources on those
* nodes would leave ota2 open and its operating point ill defined.
xint2 vdd vss vcm ib2i ib2q v1ip v1in v1qp v1qn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn
+ v2ip v2in v2qp v2qn tune0 tune1 tune2 tune3 int2

* both DAC cells in their return-to-zero state, clock held low
vclk clk 0 0
xclock vdd vss clk ck phd phz clock
xdaci vdd vss vrefp vrefn range 0 phd phz sip sin dac
xdacq vdd vss vrefp vrefn range 0 phd phz sqp sqn dac

vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include rc_search.sp

.control
set num_threads=1
op
let outputs = vector(4)
let outputs[0] = v(v1ip)
let outputs[1] = v(v1in)
let outputs[2] = v(v1qp)
let outputs[3] = v(v1qn)
print outputs
if vecmax(abs(outputs - 0.9)) > 0.1
  echo "int1_res: an ota1 output rests outside its swing"
  quit 1
end

alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iqp[acmag] = 1
alter @iqn[acmag] = 1

* 400 points a decade place the peak within 0.6 % before interpolation
ac dec 400 50k 1meg
let v1 = (v(v1ip) - v(v1in)) + j(1) * (v(v1qp) - v(v1qn))
let magnitude = mag(v1)
wrdata response.txt magnitude
quit
.endc
.end
