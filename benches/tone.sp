pawdsm tone: -6 dBFS complex tone at +500 kHz, bitstream recorded for the CIC
.include ../design/pawdsm.sp

.include modulator_setup.sp
.param amplitude = {0.501187 * fs_ua * 1u}

* mixer as a Norton source, Q lags I by 90 degrees
iini iin iip sin(0 {amplitude} 500k 0 0 90)
rnri iip iin 20k noisy=0
cnri iip iin 5p
iinq iqn iqp sin(0 {amplitude} 500k 0 0 0)
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq pawdsm

* full-scale replica, own supply and references, same bench clock
vddr vddr 0 pwl(0 0 0.5u {vdd})
vrpr vrpr0 0 pwl(0 0 0.5u 1.4)
vrnr vrnr0 0 pwl(0 0 0.5u 0.4)
rrpr vrpr0 vrefpr 50
rrnr vrnr0 vrefnr 50
xclkr vddr vss clk ckr phdr phzr clock
xdacri vddr vss vrefpr vrefnr range vddr phdr phzr rip rin dac
xdacrq vddr vss vrefpr vrefnr range vddr phdr phzr rqp rqn dac
vrip rip 0 0.9
vrin rin 0 0.9
vrqp rqp 0 0.9
vrqn rqn 0 0.9

* TMAX 0.1 ns holds the charge of each DAC pulse within 0.1 %. The default reltol is enough
* for these figures, though not for the noise floor of the spectrum bench.
.options klu
.csparam supply = {vdd}
.csparam period = {period}
.csparam clockstart = {clockstart}
.save v(bi) v(bq) v(ckr) i(vdd) i(vrp) i(vrn) i(vrip) i(vrin) i(vrqp) i(vrqn)

.control
set num_threads=1
tran 0.5n 3.02u 0 0.1n

* window of one tone period (128 clock periods) after 0.5 us of settling
let first = 1u
let last = 3u

* power of the modulator, supply and reference currents
meas tran isupply avg i(vdd) from=$&first to=$&last
meas tran irefp avg i(vrp) from=$&first to=$&last
meas tran irefn avg i(vrn) from=$&first to=$&last
let power = supply * (abs(isupply) + abs(irefp) + abs(irefn)) * 1000
echo "power_mw = $&power"

* full scale of each channel from the replica, bit 1 draws current out of p into n
meas tran ipi avg i(vrip) from=$&first to=$&last
meas tran ini avg i(vrin) from=$&first to=$&last
meas tran ipq avg i(vrqp) from=$&first to=$&last
meas tran inq avg i(vrqn) from=$&first to=$&last
let fsi = (ini - ipi) / 2 * 1e6
let fsq = (inq - ipq) / 2 * 1e6
let fullscale = (fsi + fsq) / 2
echo "full_scale_ua = $&fullscale"
echo "$&fsi $&fsq" > fullscale.txt

* dac pulse edges after the comparator clock, in the replica
let half = supply / 2
meas tran ipeak max i(vrin) from=$&first to=$&last
let level = ipeak / 2
meas tran tclock when v(ckr)=$&half rise=1 from=$&first
meas tran tstart when i(vrin)=$&level rise=1 from=$&tclock
meas tran tend when i(vrin)=$&level fall=1 from=$&tstart
let pulsestart = (tstart - tclock) * 1e9
let pulseend = (tend - tclock) * 1e9
echo "pulse_start_ns = $&pulsestart"
echo "pulse_end_ns = $&pulseend"

wrdata bits.txt v(bi) v(bq)
quit
.endc
.end
