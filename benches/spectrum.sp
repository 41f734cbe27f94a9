pawdsm spectrum: long record of the -6 dBFS complex tone at +500 kHz
.include ../design/pawdsm.sp

.include modulator_setup.sp
.param amplitude = {0.501187 * fs_ua * 1u}

* mixer as a Norton source, Q lags I by 90 degrees, both started at the ensemble's phase
iini iin iip sin(0 {amplitude} 500k 0 0 {90 + phase})
rnri iip iin 20k noisy=0
cnri iip iin 5p
iinq iqn iqp sin(0 {amplitude} 500k 0 0 {phase})
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn pawdsm

* the noise floor needs a tighter reltol than the amplitude figures of the tone bench;
* rtol and tmax_ps come from make spectrum (1e-4 and 100 ps) and are varied for its convergence
.options reltol={rtol} klu

* record of whole clock periods after 0.5 us of settling
.param record = {periods * period}
.csparam first = {clockstart + 0.5u}
.csparam last = {clockstart + 0.5u + record}
.csparam printstep = {period / 16}
.csparam tmax = {tmax_ps * 1p}
* the code search reads v(rcp) and i(vrcp), so a save list must hold them
.save v(bi) v(bq) v(xdut.xloop.v1ip) v(xdut.xloop.v1in) v(xdut.xloop.v1qp) v(xdut.xloop.v1qn)
+ v(xdut.xloop.v2ip) v(xdut.xloop.v2in) v(xdut.xloop.v2qp) v(xdut.xloop.v2qn)
+ v(iip) v(iin) v(iqp) v(iqn) v(xdut.s2ip) v(xdut.s2in) v(xdut.s2qp) v(xdut.s2qn)
+ v(rcp) i(vrcp)

.control
set num_threads=1
let stop = last + 20n
tran $&printstep $&stop 0 $&tmax

* differential swings of v1 and v2 over the record
let v1i = v(xdut.xloop.v1ip) - v(xdut.xloop.v1in)
let v1q = v(xdut.xloop.v1qp) - v(xdut.xloop.v1qn)
let v2i = v(xdut.xloop.v2ip) - v(xdut.xloop.v2in)
let v2q = v(xdut.xloop.v2qp) - v(xdut.xloop.v2qn)
meas tran v1ihigh max v1i from=$&first to=$&last
meas tran v1ilow min v1i from=$&first to=$&last
meas tran v1qhigh max v1q from=$&first to=$&last
meas tran v1qlow min v1q from=$&first to=$&last
meas tran v2ihigh max v2i from=$&first to=$&last
meas tran v2ilow min v2i from=$&first to=$&last
meas tran v2qhigh max v2q from=$&first to=$&last
meas tran v2qlow min v2q from=$&first to=$&last
echo "$&v1ihigh $&v1ilow $&v1qhigh $&v1qlow $&v2ihigh $&v2ilow $&v2qhigh $&v2qlow" > swings.txt

* states and bits on the print grid, T/16, for the replay of the model; bits are read 3T/4
* after each edge
let s1i = v(iip) - v(iin)
let s1q = v(iqp) - v(iqn)
let s2i = v(xdut.s2ip) - v(xdut.s2in)
let s2q = v(xdut.s2qp) - v(xdut.s2qn)
linearize v(bi) v(bq) v1i v1q v2i v2q s1i s1q s2i s2q
wrdata record.txt v(bi) v(bq) v1i v1q v2i v2q s1i s1q s2i s2q
quit
.endc
.end
