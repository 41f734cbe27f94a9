pawdsm pulse: dac pulse edges after the comparator clock and the full scale, two dac cells and their clock
.include supplies.sp

* both channels hold bit 1 into bench sources at vcm
xclk vdd vss clk ck phd phz clock
xdaci vdd vss vrefp vrefn range vdd phd phz rip rin dac
xdacq vdd vss vrefp vrefn range vdd phd phz rqp rqn dac
vrip rip 0 0.9
vrin rin 0 0.9
vrqp rqp 0 0.9
vrqn rqn 0 0.9

* comparator clock load, both comparators and the wire
xcmpi vdd vss ck cm cm cm cm bi comparator
xcmpq vdd vss ck cm cm cm cm bq comparator
vcm cm 0 0.9
cwck ck vss 60f

.options klu
.csparam supply = {vdd}
.csparam period = {period}
.save v(ck) i(vrip) i(vrin) i(vrqp) i(vrqn)

* the delay lock settles within 0.7 us of the first clock edge at every corner and crossing
.control
set num_threads=1
tran 0.1n 1.85u 0 0.1n
let half = supply / 2
let first = 1.6u
meas tran tclock when v(ck)=$&half rise=1 from=$&first
meas tran ipeak max i(vrin) from=$&first to=1.85u
let level = ipeak / 2
meas tran tstart when i(vrin)=$&level rise=1 from=$&tclock
meas tran tend when i(vrin)=$&level fall=1 from=$&tstart
let pulsestart = (tstart - tclock) * 1e9
let pulseend = (tend - tclock) * 1e9
let width = pulseend - pulsestart
echo "pulse_start_ns = $&pulsestart"
echo "pulse_end_ns = $&pulseend"
echo "pulse_width_ns = $&width"

* full scale of each channel over the last 16 periods, bit 1 draws current out of p into n;
* the tone bench decodes its bitstream against it
meas tran ipi avg i(vrip) from=$&first to=1.85u
meas tran ini avg i(vrin) from=$&first to=1.85u
meas tran ipq avg i(vrqp) from=$&first to=1.85u
meas tran inq avg i(vrqn) from=$&first to=1.85u
let fsi = (ini - ipi) / 2 * 1e6
let fsq = (inq - ipq) / 2 * 1e6
let fullscale = (fsi + fsq) / 2
echo "full_scale_ua = $&fullscale"
echo "$&fsi $&fsq" > fullscale.txt
quit
.endc
.end
