pawdsm code_step: the capacitor code stepped up one code and back while a -6 dBFS tone runs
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

.options klu
.save v(bi) v(bq) v(rcp) i(vrcp) v(xdut.xloop.vcm)
+ v(xdut.xloop.v1ip) v(xdut.xloop.v1in) v(xdut.xloop.v1qp) v(xdut.xloop.v1qn)
+ v(xdut.xloop.v2ip) v(xdut.xloop.v2in) v(xdut.xloop.v2qp) v(xdut.xloop.v2qn)

* The searched code holds until 3 us, the next code (the one below at code 15) until 4.5 us,
* then the searched code again. Each pin moves in 1 ns.
.control
set num_threads=1
let first = 3u
let second = 4.5u
let last = 6u
let code = $rccode
if code < 15
  let other = code + 1
else
  let other = code - 1
end
foreach bit 0 1 2 3
  let weight = 2^$bit
  let home = floor(code / weight) % 2 * supply
  let away = floor(other / weight) % 2 * supply
  let firstend = first + 1n
  let secondend = second + 1n
  alter @vtune{$bit}[pwl] = [ 0 $&home $&first $&home $&firstend $&away $&second $&away $&secondend $&home $&last $&home ]
end
echo "$&first $&second $&code $&other" > steps.txt

tran 0.5n 6u 0 0.1n
wrdata bits.txt v(bi) v(bq)
wrdata common.txt v(xdut.xloop.vcm)
+ v(xdut.xloop.v1ip) v(xdut.xloop.v1in) v(xdut.xloop.v1qp) v(xdut.xloop.v1qn)
+ v(xdut.xloop.v2ip) v(xdut.xloop.v2in) v(xdut.xloop.v2qp) v(xdut.xloop.v2qn)
quit
.endc
.end
