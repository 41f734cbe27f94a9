pawdsm clock_delay: comparator clock after the bench clock, clock cell loaded as in the modulator

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 0

* 64 MHz clock from 50 ohm with 200 ps edges
vclk clksrc 0 pulse(0 {vdd} 5n 200p 200p 7.6125n 15.625n)
rclk clksrc clk 50
xclock vdd 0 clk ck phd phz clock

* both comparators and dacs on the clock nets, bits of opposite sign, dac pins held at vcm
vinp inp 0 0.91
vinn inn 0 0.89
vcm cm 0 0.9
r1ip inp c1ip 50
r1in inn c1in 50
r2ip cm c2ip 50
r2in cm c2in 50
r1qp inn c1qp 50
r1qn inp c1qn 50
r2qp cm c2qp 50
r2qn cm c2qn 50
xcmpi vdd 0 ck c1ip c1in c2ip c2in bi comparator
xcmpq vdd 0 ck c1qp c1qn c2qp c2qn bq comparator
xdaci vdd 0 vrefp vrefn range bi phd phz rip rin dac
xdacq vdd 0 vrefp vrefn range bq phd phz rqp rqn dac
vrip rip 0 0.9
vrin rin 0 0.9
vrqp rqp 0 0.9
vrqn rqn 0 0.9
cwck ck 0 60f
cwphd phd 0 60f
cwphz phz 0 60f
cwbi bi 0 30f
cwbq bq 0 30f

.csparam supply = {vdd}
.csparam tmax = {tmax}

.control
set num_threads=1
save v(clk) v(ck)
tran 100p 40n 0 $&tmax
let half = supply / 2
meas tran clock2 when v(clk)=$&half rise=2
meas tran clock3 when v(clk)=$&half rise=3
meas tran ck2 when v(ck)=$&half rise=1 from=$&clock2
meas tran ck3 when v(ck)=$&half rise=1 from=$&clock3
let delay2 = (ck2 - clock2) * 1e9
let delay3 = (ck3 - clock3) * 1e9
echo "ck_delay_ns = $&delay3"
echo "ck_delay_previous_ns = $&delay2"
quit
.endc

.end
