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

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn pawdsm

* The full scale and the DAC pulse edges come from benches/pulse.sp, a replica of both dac
* cells and their clock run on its own, which benches/tone.py runs beside this deck: inside
* this transient the replica took 37 % of its CPU time (384 against 243 CPU-seconds at tt,
* 50 uA, the two decks side by side).

* TMAX 0.1 ns holds the charge of each DAC pulse within 0.1 %. The default reltol is enough
* for these figures, though not for the noise floor of the spectrum bench.
.options klu
.csparam period = {period}
.csparam clockstart = {clockstart}
* the code search reads v(rcp) and i(vrcp), so a save list must hold them
.save v(bi) v(bq) i(vdd) i(vrp) i(vrn) v(rcp) i(vrcp)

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

wrdata bits.txt v(bi) v(bq)
quit
.endc
.end
