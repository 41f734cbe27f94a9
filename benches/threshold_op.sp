pawdsm threshold_op: output common modes of ota1 and ota2 at rest, for the comparator inputs

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50

* integrators at rest with the mixer's Norton impedance at the input
xbias vdd 0 vrefp vrefn vcm ib1i ib1q ib2i ib2q bias
* DC only, where the capacitor code does not enter: code 0, rcref's pins grounded
xint1 vdd 0 vcm ib1i ib1q iip iin iqp iqn iip iin iqp iqn v1ip v1in v1qp v1qn 0 0 0 0 0 0 0 0 0 0 int1
xint2 vdd 0 vcm ib2i ib2q v1ip v1in v1qp v1qn s2ip s2in s2qp s2qn s2ip s2in s2qp s2qn
+ v2ip v2in v2qp v2qn 0 0 0 0 int2
rnri iip iin 20k
cnri iip iin 5p
rnrq iqp iqn 20k
cnrq iqp iqn 5p

.control
set num_threads=1
op
let common1 = (v(v1ip) + v(v1in) + v(v1qp) + v(v1qn)) / 4
let common2 = (v(v2ip) + v(v2in) + v(v2qp) + v(v2qn)) / 4
echo "$&common1 $&common2" > common.txt
quit
.endc
.end
