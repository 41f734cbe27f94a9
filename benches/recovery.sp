pawdsm recovery: one event a run (event 1 overload, 2 range switch, 3 clock stopped high, 4 clock stopped low, 5 power-up with the clock running) under a tone
.include ../design/pawdsm.sp

.param period = 15.625n
.param tevent = 3u
.param trestart = {event == 2 ? tevent : event == 5 ? 0.5u : 4.5u}
.param tstop = {event == 2 ? 5u : event == 5 ? 4.5u : 6.5u}

* The range event runs a -6 dBFS tone of the 12.5 uA range in both ranges, so that neither
* range is overloaded. The overload is +6 dBFS, twice the full scale.
.param fsbefore = {fs_ua}
.param fsafter = {event == 2 ? (fs_ua < 20 ? 50 : 12.5) : fs_ua}
.param amplitude = {0.501187 * (event == 2 ? 12.5 : fs_ua) * 1u}
.param overlevel = {event == 1 ? 3.98107 : 1}
.param rangebefore = {fs_ua < 20 ? vdd : 0}
.param rangeafter = {fsafter < 20 ? vdd : 0}

* supply and references, ramped together
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vrp vrp 0 pwl(0 0 0.5u 1.4)
vrn vrn 0 pwl(0 0 0.5u 0.4)
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 pwl(0 {rangebefore} {tevent} {rangebefore} {tevent + 1n} {rangeafter})

* clock from 50 ohm with 200 ps edges, on the grid of the other benches from 0.5 us on
* Both holds begin and end while the free clock already sits at the held level, so each
* stop takes whole periods and the first rising edge after it falls at trestart.
.param clockstart = {event == 5 ? 0 : 500n}
.param highstart = {event == 3 ? tevent + period / 4 : 2 * tstop}
.param highend = {event == 3 ? trestart - 3 * period / 4 : 2 * tstop + 1n}
.param lowstart = {event == 4 ? tevent + 3 * period / 4 : 2 * tstop}
.param lowend = {event == 4 ? trestart - period / 4 : 2 * tstop + 1n}
vclkfree clkfree 0 pulse(0 {vdd} {clockstart} 200p 200p {period/2 - 200p} {period})
vholdhigh holdhigh 0 pwl(0 0 {highstart} 0 {highstart + 200p} {vdd} {highend} {vdd} {highend + 200p} 0)
vrun run 0 pwl(0 {vdd} {lowstart} {vdd} {lowstart + 200p} 0 {lowend} 0 {lowend + 200p} {vdd})
bclk clksrc 0 v = max(v(clkfree), v(holdhigh)) * v(run) / {vdd}
rclk clksrc clk 50

* mixer as a Norton source, Q lags I by 90 degrees, level stepped for the overload
* the other events keep the level's steps beyond the run, so that its time points still rise
.param levelstart = {event == 1 ? tevent : 2 * tstop}
.param levelend = {event == 1 ? trestart : 2 * tstop + 20n}
vlevel level 0 pwl(0 1 {levelstart} 1 {levelstart + 10n} {overlevel} {levelend} {overlevel} {levelend + 10n} 1)
bini iin iip i = {amplitude} * v(level) * cos(2 * pi * 500k * time)
rnri iip iin 20k noisy=0
cnri iip iin 5p
binq iqn iqp i = {amplitude} * v(level) * sin(2 * pi * 500k * time)
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p

* capacitor code, set by the code search on rcref
vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include rc_search.sp

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn pawdsm

.options klu
.csparam event = {event}
.csparam tevent = {tevent}
.csparam trestart = {trestart}
.csparam tstop = {tstop}
.csparam fsbefore = {fsbefore}
.csparam fsafter = {fsafter}
.save v(bi) v(bq) v(rcp) i(vrcp) v(clk) v(range) v(vdd) v(level) v(xdut.xloop.xclock.vctrl)
+ v(xdut.xloop.vcm) v(xdut.xloop.v1ip) v(xdut.xloop.v1in) v(xdut.xloop.v1qp) v(xdut.xloop.v1qn)
+ v(xdut.xloop.v2ip) v(xdut.xloop.v2in) v(xdut.xloop.v2qp) v(xdut.xloop.v2qn)

* TMAX 0.1 ns as in the tone bench
.control
set num_threads=1
echo "$&event $&tevent $&trestart $&tstop $&fsbefore $&fsafter" > events.txt
tran 0.5n $&tstop 0 0.1n
wrdata bits.txt v(bi) v(bq)
wrdata common.txt v(xdut.xloop.vcm)
+ v(xdut.xloop.v1ip) v(xdut.xloop.v1in) v(xdut.xloop.v1qp) v(xdut.xloop.v1qn)
+ v(xdut.xloop.v2ip) v(xdut.xloop.v2in) v(xdut.xloop.v2qp) v(xdut.xloop.v2qn)
wrdata pins.txt v(clk) v(range) v(vdd) v(level) v(xdut.xloop.xclock.vctrl)
rusage time
quit
.endc
.end
