.subckt clock vdd vss clk ck phd phz

* input buffer
xi1n ca clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1p ca clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n cb ca vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p cb ca vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator clock
xk1n cc cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p cc cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2n ck cc vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk2p ck cc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay of the rising edge
* only the slow charge of ra through the resistor is timed, and xs1n empties it at once
* the set path has one inverter more than the reset path to match the extra nand delay of the latch reset
xs0n sa cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs0p sa cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p ma sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1r ma ra vss sky130_fd_pr__res_high_po w=1 l=83
* balanced low-threshold sense inverter, so its trip point tracks vdd at ss_cold
xs1n ra sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1c ra vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xs2n setn ra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2p setn ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay of the falling edge, same network
xr1p mb cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1r mb rb vss sky130_fd_pr__res_high_po w=1 l=83
xr1n rb cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1c rb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr2n resetn rb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p resetn rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* set-reset latch
xl1n1 dq setn l1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n2 l1s dqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1p1 dq setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1p2 dq dqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n1 dqb resetn l2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n2 l2s dq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2p1 dqb resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p2 dqb dq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gap chain
* low-threshold devices from here on keep both gaps within 100 to 200 ps from ss_cold to ff_hot
xg1n g1 dq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1p g1 dq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n g2 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2p g2 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase drivers
* phz falls with dq and rises after g2, so it brackets phd by one stage on each edge
xdn phd g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp phd g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xzn1 phz dq vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzn2 phz g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzp1 zm dq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xzp2 phz g2 zm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends clock
