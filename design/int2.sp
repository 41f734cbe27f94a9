.include ota2.sp

.subckt int2 vdd vss vcm ibi ibq v1ip v1in v1qp v1qn sip sin sqp sqn gip gin gqp gqn v2ip v2in v2qp v2qn

* amplifiers
xotai vdd vss gip gin v2ip v2in vcm ibi ota2
xotaq vdd vss gqp gqn v2qp v2qn vcm ibq ota2

* input resistors, 13 kohm
xr2ip v1ip sip vss sky130_fd_pr__res_high_po w=1 l=38.79
xr2in v1in sin vss sky130_fd_pr__res_high_po w=1 l=38.79
xr2qp v1qp sqp vss sky130_fd_pr__res_high_po w=1 l=38.79
xr2qn v1qn sqn vss sky130_fd_pr__res_high_po w=1 l=38.79

* integrating capacitors, about 1.6 pF drawn: ota2's gain-bandwidth, about 30 MHz in place, adds
* an effective (1/R2 + 1/Rc2) / GBW, about 0.45 pF, so each integrator acts as 2 pF and
* resonates at 1/(2 pi Rc2 2 pF); both parts follow the cap corner (gm from the constant-gm bias)
xc2ip sip v2in sky130_fd_pr__cap_mim_m3_1 w=28.0 l=28.0
xc2in sin v2ip sky130_fd_pr__cap_mim_m3_1 w=28.0 l=28.0
xc2qp sqp v2qn sky130_fd_pr__cap_mim_m3_1 w=28.0 l=28.0
xc2qn sqn v2qp sky130_fd_pr__cap_mim_m3_1 w=28.0 l=28.0

* cross-coupling, 101 kohm
xrc2ip v2qn sip vss sky130_fd_pr__res_high_po w=1 l=309.29
xrc2in v2qp sin vss sky130_fd_pr__res_high_po w=1 l=309.29
xrc2qp v2ip sqp vss sky130_fd_pr__res_high_po w=1 l=309.29
xrc2qn v2in sqn vss sky130_fd_pr__res_high_po w=1 l=309.29

* estimated wire load
cwsip sip vss 20f
cwsin sin vss 20f
cwsqp sqp vss 20f
cwsqn sqn vss 20f
cwv2ip v2ip vss 20f
cwv2in v2in vss 20f
cwv2qp v2qp vss 20f
cwv2qn v2qn vss 20f

.ends int2
