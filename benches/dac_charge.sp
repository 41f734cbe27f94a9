pawdsm dac_charge: charge of each dac pulse, both dac cells clocked by their clock cell

.param period = 15.625n

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 {dacrange}

* 64 MHz clock from 50 ohm with 200 ps edges
vclk clksrc 0 pulse(0 {vdd} {firstedge} 200p 200p {period/2 - 200p} {period})
rclk clksrc clk 50
xclock vdd 0 clk ck phd phz clock
cwck ck 0 60f
cwphd phd 0 60f
cwphz phz 0 60f

* comparators as the bit sources, inputs stepped while they reset
* Edge k decides 1 in I for k = 1, 2 mod 4 and in Q for k = 2, 3 mod 4, so each channel
* sees 0 to 1, 1 to 1, 1 to 0 and 0 to 0, and the two channels every pair of bits.
vcm cm 0 0.9
vpati pati 0 pulse(-50m 50m {firstedge + 0.6 * period} 100p 100p {2 * period - 100p} {4 * period})
vpatq patq 0 pulse(-50m 50m {firstedge + 1.6 * period} 100p 100p {2 * period - 100p} {4 * period})
eip sip cm pati 0 0.5
ein sin cm pati 0 -0.5
eqp sqp cm patq 0 0.5
eqn sqn cm patq 0 -0.5
r1ip sip c1ip 50
r1in sin c1in 50
r1qp sqp c1qp 50
r1qn sqn c1qn 50
r2ip cm c2ip 50
r2in cm c2in 50
r2qp cm c2qp 50
r2qn cm c2qn 50
xcmpi vdd 0 ck c1ip c1in c2ip c2in bi comparator
xcmpq vdd 0 ck c1qp c1qn c2qp c2qn bq comparator
cwbi bi 0 30f
cwbq bq 0 30f

* both dacs into bench sources at vcm
xdaci vdd 0 vrefp vrefn range bi phd phz rip rin dac
xdacq vdd 0 vrefp vrefn range bq phd phz rqp rqn dac
vrip rip 0 0.9
vrin rin 0 0.9
vrqp rqp 0 0.9
vrqn rqn 0 0.9

.options reltol={reltol}
.csparam tmax = {tmax}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(clk) i(vrip) i(vrin) i(vrqp) i(vrqn) v(bi) v(bq)
tran 1n $&tstop 0 $&tmax
wrdata dac_charge.txt v(clk) i(vrip) i(vrin) i(vrqp) i(vrqn) v(bi) v(bq)
quit
.endc

.end
