* supply and references through 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 0

* clock held low, so the DAC rests in its return-to-zero state
vclk clksrc 0 0
rclk clksrc clk 50

* mixer source impedance, no signal
rnri iip iin 20k noisy=0
cnri iip iin 5p
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p

.csparam supply = {vdd}

* capacitor code, set by the code search on rcref
vtune0 tune0 0 0
vtune1 tune1 0 0
vtune2 tune2 0 0
vtune3 tune3 0 0
.include rc_search.sp

* Each channel in each range, probed in turn by the sources vx<channel>p and vx<channel>n, at
* the searched code and at the code steps that the deck lists in codesteps (default none).
* The deck names the summing and gate nets by the prefixes snode and gnode.
.control
set num_threads=1
set offset = 0
if $?codesteps = 0
  set codesteps = ( 0 )
end
echo "$rccode" > searched_code.txt
foreach step $codesteps
  let code = rc_code + $step
  if code < 0
    continue
  end
  if code > 15
    continue
  end
  foreach bit 0 1 2 3
    let level = floor(code / 2^$bit) % 2 * supply
    alter vtune{$bit} dc = $&level
  end
  set codename = "$&code"

  foreach level 0 1
    if $level = 1
      alter vrange = $&supply
    else
      alter vrange = 0
    end

    * every OTA output at rest within 0.1 V of 0.9 V
    op
    let outputs = vector(8)
    let outputs[0] = v(xdut.v1ip)
    let outputs[1] = v(xdut.v1in)
    let outputs[2] = v(xdut.v1qp)
    let outputs[3] = v(xdut.v1qn)
    let outputs[4] = v(xdut.v2ip)
    let outputs[5] = v(xdut.v2in)
    let outputs[6] = v(xdut.v2qp)
    let outputs[7] = v(xdut.v2qn)
    print outputs
    let spread = vecmax(abs(outputs - 0.9))
    if spread > $offset
      set offset = "$&spread"
    end
    if spread > 0.1
      echo "$bench: an OTA output rests $&spread V from 0.9 V at code $codename in range $level, outside its swing"
      quit 1
    end

    * complex loop gain of each channel, margins taken by loop_post.py
    foreach channel i q
      alter @vxip[acmag] = 0
      alter @vxin[acmag] = 0
      alter @vxqp[acmag] = 0
      alter @vxqn[acmag] = 0
      alter @vx{$channel}p[acmag] = 0.5
      alter @vx{$channel}n[acmag] = 0.5
      ac dec 40 10k 2g
      let loop = -(v({$snode}{$channel}p) - v({$snode}{$channel}n)) / (v({$gnode}{$channel}p) - v({$gnode}{$channel}n))
      wrdata loop_{$channel}_range{$level}_code{$codename}.txt loop
    end
  end
end
echo "op_offset_v = $offset"
quit
.endc
