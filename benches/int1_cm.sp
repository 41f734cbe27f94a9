int1 common-mode step

vdd vdd 0 pwl(0 0 0.5u {vdd})

* bias cell on its own supply and references, spare outputs into diodes
vddb vddb 0 pwl(0 0 0.5u {vdd})
vrp vrp 0 pwl(0 0 0.5u 1.4)
vrn vrn 0 pwl(0 0 0.5u 0.4)
rrp vrp vrefp 50
rrn vrn vrefn 50
xbias vddb 0 vrefp vrefn vcmbias ibi ibq ib2i ib2q bias
xd2i ib2i ib2i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2q ib2q ib2q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcm vcm 0 pwl(0 0.9 2u 0.9 2.0002u 0.91)

* gates joined to the summing nodes as at the top level
xdut vdd 0 vcm ibi ibq sip sin sqp sqn sip sin sqp sqn v1ip v1in v1qp v1qn
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn int1

* mixer norton model
rmixi sip sin 20k
cmixi sip sin 5p
rmixq sqp sqn 20k
cmixq sqp sqn 5p

* dac load of each summing node, set per case below
* return to zero: the legs short p to n, 40k a leg pair
* conducting: each summing node sees its legs to a reference, 5k or 20k to ac ground at 0.9 v
rdaci sip sin 10k
rdacq sqp sqn 10k
vdacmid dacmid 0 0.9
rondip sip dacmid 1e12
rondin sin dacmid 1e12
rondqp sqp dacmid 1e12
rondqn sqn dacmid 1e12

* int2 virtual ground
vint2 vint2 0 0.9
r2ip v1ip vint2 13k
r2in v1in vint2 13k
r2qp v1qp vint2 13k
r2qn v1qn vint2 13k

* comparator gates
cgip v1ip 0 20f
cgin v1in 0 20f
cgqp v1qp 0 20f
cgqn v1qn 0 20f

* estimated wire load to int2 and the comparators
cwip v1ip 0 50f
cwin v1in 0 50f
cwqp v1qp 0 50f
cwqn v1qn 0 50f

* supply current in ma
bidd idd 0 v=-1000*i(vdd)

* capacitor code from the search
vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.csparam supply = {vdd}
.include rc_search.sp

* the code search reads v(rcp) and i(vrcp), so a save list must hold them
.save v(v1ip) v(v1in) v(v1qp) v(v1qn) v(idd) v(rcp) i(vrcp)

.control
set num_threads=1
* TMAX 0.25 ns with the default reltol, the overshoot moved by under 0.01 % down to 0.0625 ns and with reltol 1e-4
foreach case 0 1 2 3
  if $case = 0
    set name = rz50
    alter rdaci = 10k
    alter rdacq = 10k
    set onres = 1e12
  end
  if $case = 1
    set name = on50
    alter rdaci = 1e12
    alter rdacq = 1e12
    set onres = 5k
  end
  if $case = 2
    set name = rz12
    alter rdaci = 40k
    alter rdacq = 40k
    set onres = 1e12
  end
  if $case = 3
    set name = on12
    alter rdaci = 1e12
    alter rdacq = 1e12
    set onres = 20k
  end
  alter rondip = $onres
  alter rondin = $onres
  alter rondqp = $onres
  alter rondqn = $onres
  tran 0.5n 3u 0 0.25n
  let vocmi = (v(v1ip)+v(v1in))/2
  let vocmq = (v(v1qp)+v(v1qn))/2
  wrdata cm_step_{$name}.txt vocmi vocmq
  if $case = 0
    meas tran int1_idd_ma avg v(idd) from=1.5u to=1.95u
  end
  destroy all
end
quit
.endc

.end
