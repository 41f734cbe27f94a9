pawdsm ota1_curve: open-loop dc transfer of ota1 from its gates, loaded as in the modulator

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
xbias vdd 0 vrefp vrefn vcm ib1i ib1q ib2i ib2q bias

* gates at 0.9 V plus and minus half the swept difference, both channels
vcentre centre 0 0.9
vsweep sweep 0 0
egip gsip centre sweep 0 0.5
egin gsin centre sweep 0 -0.5
egqp gsqp centre sweep 0 0.5
egqn gsqn centre sweep 0 -0.5
rgip gsip gip 50
rgin gsin gin 50
rgqp gsqp gqp 50
rgqn gsqn gqn 50

* summing nodes held at the virtual ground that the closed loop gives them
vground ground 0 0.9
rsip ground sip 50
rsin ground sin 50
rsqp ground sqp 50
rsqn ground sqn 50
xint1 vdd 0 vcm ib1i ib1q sip sin sqp sqn gip gin gqp gqn v1ip v1in v1qp v1qn int1

* int2 with its summing nodes held, so that r2 loads v1 into a virtual ground
* The gates are held apart from the summing nodes. Joined, the r2 current through the
* 50 ohm would drive ota2 into its rails.
rs2ip ground s2ip 50
rs2in ground s2in 50
rs2qp ground s2qp 50
rs2qn ground s2qn 50
rg2ip ground g2ip 50
rg2in ground g2in 50
rg2qp ground g2qp 50
rg2qn ground g2qn 50
xint2 vdd 0 vcm ib2i ib2q v1ip v1in v1qp v1qn s2ip s2in s2qp s2qn g2ip g2in g2qp g2qn
+ v2ip v2in v2qp v2qn int2

* comparators held in reset
vck cksrc 0 0
rck cksrc ck 50
xcmpi vdd 0 ck v1ip v1in v2ip v2in bi comparator
xcmpq vdd 0 ck v1qp v1qn v2qp v2qn bq comparator
cwbi bi 0 30f
cwbq bq 0 30f

.control
set num_threads=1

* coarse sweep for the span, then a fine one from 90 % of one rail to 90 % of the other,
* wide enough for both channels, whose offsets differ in a mismatch sample
dc vsweep -20m 20m 500u
let outi = v(v1ip) - v(v1in)
let outq = v(v1qp) - v(v1qn)
let topi = 0.9 * vecmax(outi)
let bottomi = 0.9 * vecmin(outi)
let topq = 0.9 * vecmax(outq)
let bottomq = 0.9 * vecmin(outq)
meas dc lowi when outi=$&bottomi cross=1
meas dc highi when outi=$&topi cross=last
meas dc lowq when outq=$&bottomq cross=1
meas dc highq when outq=$&topq cross=last
let low = lowi
if lowq < lowi
  let low = lowq
end
let high = highi
if highq > highi
  let high = highq
end
let step = (high - low) / 250
dc vsweep $&low $&high $&step
let outi = v(v1ip) - v(v1in)
let outq = v(v1qp) - v(v1qn)
wrdata curve.txt outi outq
quit
.endc

.end
