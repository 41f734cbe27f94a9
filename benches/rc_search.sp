* rcref on its own code pins, driven at the summing node's common mode
vcal0 cal0 0 0
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 0
vrcp rcp 0 dc 0.9 ac 1
vrcn rcn 0 0.9

* The loop takes the code whose rcref RC product lies nearest rcref's own at tt and code 6
* (rc_target, extracted int1). Every code is tried, since a code step is not exactly even.
* A deck with a .save list must name v(rcp) and i(vrcp) in it, or the search stops the run, and
* every AC source of the deck must stay at zero until the search is done.
.control
set num_threads=1
let rc_target = 192.83e-9
let rc_frequency = 1e6
set rccode = 0
set rcerror = 1e9
set rcvalue = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  let level3 = floor(rest / 8) * supply
  let rest = rest % 8
  let level2 = floor(rest / 4) * supply
  let rest = rest % 4
  let level1 = floor(rest / 2) * supply
  let level0 = (rest % 2) * supply
  alter vcal0 dc = $&level0
  alter vcal1 dc = $&level1
  alter vcal2 dc = $&level2
  alter vcal3 dc = $&level3
  ac lin 1 $&rc_frequency $&rc_frequency
  let z = v(rcp) / (-i(vrcp))
  let rc = real(z) / (-2 * pi * rc_frequency * imag(z))
  let error = abs(rc / rc_target - 1)
  if error < $rcerror
    set rccode = $code
    set rcerror = "$&error"
    set rcvalue = "$&rc"
  end
  setplot const
  destroy all
end

if $rcvalue = 0
  echo "rc_search: no RC product was read from rcref"
  quit 1
end

* the loop's code
let rc_code = $rccode
let rest = rc_code
let level3 = floor(rest / 8) * supply
let rest = rest % 8
let level2 = floor(rest / 4) * supply
let rest = rest % 4
let level1 = floor(rest / 2) * supply
let level0 = (rest % 2) * supply
alter vtune0 dc = $&level0
alter vtune1 dc = $&level1
alter vtune2 dc = $&level2
alter vtune3 dc = $&level3
let rc_residual = ($rcvalue / rc_target - 1) * 100
echo "rc_code = $rccode"
echo "rc_residual_pct = $&rc_residual"
.endc
