pawdsm ota2_curve: open-loop dc transfer of ota2 from its gates, loaded as in the modulator

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
xbias vdd 0 vrefp vrefn vcm ib1i ib1q ib2i ib2q bias

* gates at 0.9 V plus and minus half the swept difference, both channels
vcentre centre 0 0.9
vsweep sweep 0 pwl(0 0 1m 0 2m 0)
egip gsip centre sweep 0 0.5
egin gsin centre sweep 0 -0.5
egqp gsqp centre sweep 0 0.5
egqn gsqn centre sweep 0 -0.5
rgip gsip gip 50
rgin gsin gin 50
rgqp gsqp gqp 50
rgqn gsqn gqn 50

* summing nodes held at the virtual ground that the closed loop gives them, v1 at rest
vground ground 0 0.9
rsip ground sip 50
rsin ground sin 50
rsqp ground sqp 50
rsqn ground sqn 50
r1ip ground v1ip 50
r1in ground v1in 50
r1qp ground v1qp 50
r1qn ground v1qn 50
* DC only, where the capacitor code does not enter: code 0
xint2 vdd 0 vcm ib2i ib2q v1ip v1in v1qp v1qn sip sin sqp sqn gip gin gqp gqn
+ v2ip v2in v2qp v2qn 0 0 0 0 int2

* int1 bias outputs into diodes
xd1i ib1i ib1i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1q ib1q ib1q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The comparators load v2 only with their gates, which a DC sweep does not see, so they
* are left out.

.control
set num_threads=1
save v(sweep) v(v2ip) v(v2in) v(v2qp) v(v2qn)

* The sweep is a slow ramp up and back down, not a dc sweep: the mean of both halves cancels
* ota2's lag, and the dc sweep needed gmin stepping at every point.
* A coarse ramp finds the span, from 90 % of one rail to 90 % of the other, wide enough for
* both channels, whose offsets differ in a mismatch sample; a fine one of 250 steps spans it.
let low = -50m
let high = 50m
foreach pass 0 1
  setplot const
  if $pass = 0
    let ramp = 1m
    let points = 400
  else
    let ramp = 2m
    let points = 250
  end
  let tend = 2 * ramp
  let step = ramp / points
  alter @vsweep[pwl] = [ 0 $&low $&ramp $&high $&tend $&low ]
  tran $&step $&tend 0 $&step
  linearize v(v2ip) v(v2in) v(v2qp) v(v2qn)
  let rawi = v(v2ip) - v(v2in)
  let rawq = v(v2qp) - v(v2qn)
  let last = 2 * points
  let outi = (rawi[0,points] + rawi[last,points]) / 2
  let outq = (rawq[0,points] + rawq[last,points]) / 2
  let drive = low + (high - low) * vector(points + 1) / points
  if $pass = 0
    * meas reads no scale below zero, so the span is found on the point index
    let index = vector(points + 1)
    setscale index
    let topi = 0.9 * vecmax(outi)
    let bottomi = 0.9 * vecmin(outi)
    let topq = 0.9 * vecmax(outq)
    let bottomq = 0.9 * vecmin(outq)
    meas tran lowi when outi=$&bottomi cross=1
    meas tran highi when outi=$&topi cross=last
    meas tran lowq when outq=$&bottomq cross=1
    meas tran highq when outq=$&topq cross=last
    let first = lowi
    if lowq < lowi
      let first = lowq
    end
    let final = highi
    if highq > highi
      let final = highq
    end
    set first = "$&first"
    set final = "$&final"

    * the span outlives this analysis in the const plot
    setplot const
    let span = high - low
    let low = low + span * $first / points
    let high = low + span * ($final - $first) / points
  else
    setscale drive
  end
end
wrdata curve.txt outi outq
quit
.endc

.end
