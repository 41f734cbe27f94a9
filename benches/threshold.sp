pawdsm threshold: comparator decision threshold in v1 over the v2 swing

* supply and references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50

* comparator inputs about the output common modes of ota1 and ota2 (common1, common2),
* which benches/threshold.py reads from the operating point of threshold_op.sp
vcommon1 common1 0 {common1}
vcommon2 common2 0 {common2}
vramp ramp 0 pwl(0 0 1u 0)
vlevel level 0 0
e1p s1p common1 ramp 0 0.5
e1n s1n common1 ramp 0 -0.5
e2p s2p common2 level 0 0.5
e2n s2n common2 level 0 -0.5
r1p s1p c1p 50
r1n s1n c1n 50
r2p s2p c2p 50
r2n s2n c2n 50

* 64 MHz clock, first rising edge centred at 1.1 ns
vck cksrc 0 pulse(0 {vdd} 1n 200p 200p 7.6125n 15.625n)
rck cksrc ck 50

xcmp vdd 0 ck c1p c1n c2p c2n b comparator

* dac as the load of b, held in its return-to-zero state
cwb b 0 30f
xdac vdd 0 vrefp vrefn 0 b 0 0 dacp dacn dac
vdacp dacp 0 0.9
vdacn dacn 0 0.9

* a threshold read to 0.25 mV needs reltol 1e-5: at the default 1e-3 halving the step moved
* it by up to 6.7 mV, at 1e-5 the steps 100, 50, 25 and 12.5 ps gave the same thresholds.
* At 1e-5 the error control sets the step through each decision, and TMAX 400 ps reads the
* same thresholds as 100 ps to one step of the fine ramp (ss_cold and two of its mismatch
* samples; design notes, Convergence), so the transient takes 400 ps
.options reltol=1e-5

.control
set num_threads=1
let period = 15.625n
let first = 1.1n

save v(b) v(ramp) v(level) v(ck)

* vectors that outlive each analysis stay in the const plot
setplot const

* Each v2 level takes a coarse ramp of v1 around the planned threshold -0.6 v2, then a
* fine one around the first rising decision. Decision k sees v1 = start + k step. The first
* two decisions of the fine ramp follow the operating point and are not used.
foreach tag 0 1 2 3 4
  let swing = -0.4 + 0.2 * $tag
  alter vlevel dc = $&swing

  foreach pass 0 1
    if $pass = 0
      let count = 34
      let step = 4m
      let start = -0.6 * swing - 17 * step
    else
      let count = 52
      let step = 0.25m
      let start = centre - 27 * step
    end
    let tend = first + count * period
    let vbegin = start - step * first / period
    let vend = start + step * count
    alter @vramp[pwl] = [ 0 $&vbegin $&tend $&vend ]
    tran 400p $&tend 0 400p

    * b rises within half a period of the edge that first decides 1, which floor() counts
    if $pass = 0
      let risetime = -1
      let after = first + 0.5 * period
      meas tran risetime when v(b)=0.9 rise=1 from=$&after
      set rise = "$&risetime"
      setplot const
      if $rise < 0
        echo "threshold: no rising decision in the coarse ramp at v2 = $&swing"
        quit 1
      end
      let centre = start + step * floor(($rise - first) / period) - step / 2
    else
      wrdata threshold_{$tag}.txt v(ramp) v(level) v(b) v(ck)
      setplot const
    end
  end
end
quit
.endc

.end
