.subckt pawdsm_loop vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn
+ g1ip g1in g1qp g1qn s2ip s2in s2qp s2qn g2ip g2in g2qp g2qn

* references and bias
xbias vdd vss vrefp vrefn vcm ib1i ib1q ib2i ib2q bias

* loop filter
xint1 vdd vss vcm ib1i ib1q iip iin iqp iqn g1ip g1in g1qp g1qn v1ip v1in v1qp v1qn
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn int1
xint2 vdd vss vcm ib2i ib2q v1ip v1in v1qp v1qn s2ip s2in s2qp s2qn g2ip g2in g2qp g2qn
+ v2ip v2in v2qp v2qn tune0 tune1 tune2 tune3 int2

* quantizers
xcmpi vdd vss ck v1ip v1in v2ip v2in bi comparator
xcmpq vdd vss ck v1qp v1qn v2qp v2qn bq comparator

* clock and feedback
xclock vdd vss clk ck phd phz clock
xdaci vdd vss vrefp vrefn range bi phd phz iip iin dac
xdacq vdd vss vrefp vrefn range bq phd phz iqp iqn dac

* estimated wire loads, clock and phase nets span both channels
cwck ck vss 60f
cwphd phd vss 60f
cwphz phz vss 60f
cwbi bi vss 30f
cwbq bq vss 30f
.ends pawdsm_loop
