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
vsweep sweep 0 pwl(0 0 1m 0 2m 0)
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
* DC only, where the capacitor code does not enter: code 0, rcref's pins grounded
xint1 vdd 0 vcm ib1i ib1q sip sin sqp sqn gip gin gqp gqn v1ip v1in v1qp v1qn 0 0 0 0 0 0 0 0 0 0 int1

* int2's input resistors r2 into its summing nodes, which the closed loop holds at the
* virtual ground: at DC, v1 drives these and the comparators' gates. int2's amplifiers, C2
* and Rc2 meet v1 only through those held nodes (Rc2's current moves them by under 0.5 mV
* through the 50 ohm), so int2 is left out and only its r2 stands here, as in design/int2.sp
* (tests/test_curve.py holds the two alike); the comparators' gates draw no DC current and
* are left out too. The extracted int1 needs gmin stepping at every point of this open-loop
* sweep (ota1's common-mode loop), and each step costs more the larger the circuit: at tt
* the sweep took 132 CPU-seconds with int2 and the comparators, 47 s without.
rs2ip ground s2ip 50
rs2in ground s2in 50
rs2qp ground s2qp 50
rs2qn ground s2qn 50
xr2ip v1ip s2ip 0 sky130_fd_pr__res_high_po_2p85 l=112.70
xr2in v1in s2in 0 sky130_fd_pr__res_high_po_2p85 l=112.70
xr2qp v1qp s2qp 0 sky130_fd_pr__res_high_po_2p85 l=112.70
xr2qn v1qn s2qn 0 sky130_fd_pr__res_high_po_2p85 l=112.70

* int2 bias outputs into diodes, as ota2's bias input takes them
xd2i ib2i ib2i 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd2q ib2q ib2q 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

.control
set num_threads=1
save v(sweep) v(v1ip) v(v1in) v(v1qp) v(v1qn)

* The sweep is a slow ramp up and back down, not a dc sweep: the mean of both halves cancels
* ota1's lag, and the dc sweep needed gmin stepping at every point (common-mode loop closed).
* A coarse ramp finds the span, from 90 % of one rail to 90 % of the other, wide enough for
* both channels, whose offsets differ in a mismatch sample; a fine one of 250 steps spans it.
let low = -20m
let high = 20m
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
  linearize v(v1ip) v(v1in) v(v1qp) v(v1qn)
  let rawi = v(v1ip) - v(v1in)
  let rawq = v(v1qp) - v(v1qn)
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
