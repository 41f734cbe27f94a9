.subckt bias vdd vss vrefp vrefn vcm ib1i ib1q ib2i ib2q

* constant-gm core
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=42
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* xs1 is a long weak pull-up that xs2 overrides once the core runs
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 st ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 pg st ng vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs
xo1 ib1i pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 ib1q pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 ib2i pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4 ib2q pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode divider
xv1 vrefp vcm vss sky130_fd_pr__res_high_po w=1 l=307
xv2 vcm vrefn vss sky130_fd_pr__res_high_po w=1 l=307
xvc vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends bias
