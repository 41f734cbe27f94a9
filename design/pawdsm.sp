.include pawdsm_loop.sp

.subckt pawdsm vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
xloop vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ iip iin iqp iqn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn pawdsm_loop
.ends pawdsm
