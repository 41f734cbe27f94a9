pawdsm model rc_code: the capacitor code that the search on rcref finds at the run's corner and sample

* int1 unpowered: only rcref on its own pins is measured
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn int1

vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include ../../benches/rc_search.sp
.end
