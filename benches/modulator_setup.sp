.include supplies.sp

* capacitor code, set by the code search on rcref
vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include rc_search.sp
