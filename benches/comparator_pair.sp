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

* Each v2 level takes up to three ramps of v1: a coarse one about a planned threshold, then
* finer ones about the last result of each comparator. Decision k sees v1 = start + k step,
* and the first two decisions of a ramp follow the operating point. The levels run from the
* middle outwards, and each one starts at the 1 mV ramp about a predicted threshold: the
* offset at the middle, -0.6 of the swing beside it, 0.85 of the last step beyond, each
* within 10 mV, and the mirror image about the middle's threshold on the other side, within
* 6 mV. A comparator that does not turn to 1 inside that ramp sends the level back to the
* coarse ramp.
let middle = floor(levels / 2)
let foundi = vector(levels)
let foundq = vector(levels)
let order = 0
while order < levels
  let side = 1 - 2 * (order % 2)
  let tag = middle + side * floor((order + 1) / 2)
  if order = 0
    let tag = middle
  end
  let swing = lowest + spacing * tag
  alter vlevel dc = $&swing
  set number = "$&tag"

  let pass = 1
  let reach = 10
  if order = 0
    let centrei = 0
    let centreq = 0
  end
  if order = 1
    let centrei = foundi[middle] - 0.6 * spacing * (tag - middle)
    let centreq = foundq[middle] - 0.6 * spacing * (tag - middle)
  end
  if order > 1
    let mirror = 2 * middle - tag
    let inner = tag - side
    if order % 2 = 0
      let reach = 6
      let centrei = 2 * foundi[middle] - foundi[mirror]
      let centreq = 2 * foundq[middle] - foundq[mirror]
    else
      let centrei = foundi[inner] + 0.85 * (foundi[inner] - foundi[inner - side])
      let centreq = foundq[inner] + 0.85 * (foundq[inner] - foundq[inner - side])
    end
  end

  let coarse = 0
  while pass < 3
    if pass = 0
      let step = 8m
      let half = 9
      let coarse = 1
      let reach = 6
    end
    if pass = 1
      let step = 1m
      let half = reach
    end
    if pass = 2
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

    * b rises within half a period of the edge that first decides 1, which floor() counts.
    * A rise is looked for only where b is low after the settling decisions and high at the
    * end, since a measure that finds none prints an error line.
    let after = first + 2.5 * period
    let last = length(v(bi)) - 1
    meas tran settledi find v(bi) at=$&after
    meas tran settledq find v(bq) at=$&after
    let risei = -1
    let riseq = -1
    if settledi < 0.9
      if v(bi)[last] > 0.9
        meas tran risei when v(bi)=0.9 rise=1 from=$&after
      end
    end
    if settledq < 0.9
      if v(bq)[last] > 0.9
        meas tran riseq when v(bq)=0.9 rise=1 from=$&after
      end
    end
    set seeni = "$&risei"
    set seenq = "$&riseq"
    if pass = 2
      wrdata comparators_{$number}.txt v(rampi) v(rampq) v(level) v(bi) v(bq) v(cki)
    end
    setplot const
    let missed = 0
    if $seeni < 0
      let missed = 1
    end
    if $seenq < 0
      let missed = 1
    end
    if missed
      if coarse
        echo "comparator_pair: a comparator did not turn to 1 in ramp $&pass at v2 = $&swing"
        quit 1
      end
      let pass = 0
    else
      let centrei = starti + step * floor(($seeni - first) / period) - step / 2
      let centreq = startq + step * floor(($seenq - first) / period) - step / 2
      let pass = pass + 1
    end
  end
  let foundi[tag] = centrei
  let foundq[tag] = centreq
  let order = order + 1
end
quit
.endc

.end
