pawdsm comparator_pair: v1 thresholds of both comparators over the v2 swing

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50

* v1 of each comparator on its own ramp about common1, v2 of both about common2
vcommon1 common1 0 {common1}
vcommon2 common2 0 {common2}
vrampi rampi 0 pwl(0 0 1u 0)
vrampq rampq 0 pwl(0 0 1u 0)
vlevel level 0 0
e1ip s1ip common1 rampi 0 0.5
e1in s1in common1 rampi 0 -0.5
e1qp s1qp common1 rampq 0 0.5
e1qn s1qn common1 rampq 0 -0.5
e2p s2p common2 level 0 0.5
e2n s2n common2 level 0 -0.5
r1ip s1ip c1ip 50
r1in s1in c1in 50
r1qp s1qp c1qp 50
r1qn s1qn c1qn 50
r2ip s2p c2ip 50
r2in s2n c2in 50
r2qp s2p c2qp 50
r2qn s2n c2qn 50

* 64 MHz clock, first rising edge centred at 1.1 ns, one 50 ohm to each comparator
vck cksrc 0 pulse(0 {vdd} 1n 200p 200p 7.6125n 15.625n)
rcki cksrc cki 50
rckq cksrc ckq 50

xcmpi vdd 0 cki c1ip c1in c2ip c2in bi comparator
xcmpq vdd 0 ckq c1qp c1qn c2qp c2qn bq comparator

* each dac as the load of its bit, held in its return-to-zero state
cwbi bi 0 30f
cwbq bq 0 30f
xdaci vdd 0 vrefp vrefn 0 bi 0 0 dacip dacin dac
xdacq vdd 0 vrefp vrefn 0 bq 0 0 dacqp dacqn dac
vdacip dacip 0 0.9
vdacin dacin 0 0.9
vdacqp dacqp 0 0.9
vdacqn dacqn 0 0.9

* reltol 1e-5 and TMAX 400 ps, as the threshold bench (see there)
.options reltol=1e-5
.csparam levels = {levels}
.csparam lowest = {lowest}
.csparam spacing = {spacing}

.control
set num_threads=1
let period = 15.625n
let first = 1.1n

save v(bi) v(bq) v(rampi) v(rampq) v(level) v(cki)
setplot const

* Each v2 level takes three ramps of v1: a coarse one about the planned threshold -0.6 v2,
* then finer ones about the last result of each comparator. Decision k sees
* v1 = start + k step, and the first two decisions of a ramp follow the operating point.
let tag = 0
while tag < levels
  let swing = lowest + spacing * tag
  alter vlevel dc = $&swing
  let centrei = -0.6 * swing
  let centreq = -0.6 * swing
  set number = "$&tag"

  foreach pass 0 1 2
    if $pass = 0
      let step = 8m
      let half = 9
    end
    if $pass = 1
      let step = 1m
      let half = 6
    end
    if $pass = 2
      let step = 0.25m
      let half = 4
    end
    let count = 2 * half + 3
    let starti = centrei - (half + 2) * step
    let startq = centreq - (half + 2) * step
    let tend = first + count * period
    let vbegin = starti - step * first / period
    let vend = starti + step * count
    alter @vrampi[pwl] = [ 0 $&vbegin $&tend $&vend ]
    let vbegin = startq - step * first / period
    let vend = startq + step * count
    alter @vrampq[pwl] = [ 0 $&vbegin $&tend $&vend ]
    tran 400p $&tend 0 400p

    * b rises within half a period of the edge that first decides 1, which floor() counts
    let after = first + 2.5 * period
    let risei = -1
    let riseq = -1
    meas tran risei when v(bi)=0.9 rise=1 from=$&after
    meas tran riseq when v(bq)=0.9 rise=1 from=$&after
    set seeni = "$&risei"
    set seenq = "$&riseq"
    if $pass = 2
      wrdata comparators_{$number}.txt v(rampi) v(rampq) v(level) v(bi) v(bq) v(cki)
    end
    setplot const
    if $seeni < 0
      echo "comparator_pair: comparator i did not turn to 1 in ramp $pass at v2 = $&swing"
      quit 1
    end
    if $seenq < 0
      echo "comparator_pair: comparator q did not turn to 1 in ramp $pass at v2 = $&swing"
      quit 1
    end
    let centrei = starti + step * floor(($seeni - first) / period) - step / 2
    let centreq = startq + step * floor(($seenq - first) / period) - step / 2
  end
  let tag = tag + 1
end
quit
.endc

.end
