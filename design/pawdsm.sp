.include pawdsm_loop.sp

.subckt pawdsm vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
xloop vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
+ iip iin iqp iqn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn pawdsm_loop
.ends pawdsm
