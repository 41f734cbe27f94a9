* a small extraction written for the finger merge test: a two-stage mirror drawn in fingers
.subckt mirror vdd vss ib out
X0 vss ib ib vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X1 ib ib vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 out ib vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X3 vss ib out vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X4 out ib vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 vss out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 out vdd vss sky130_fd_pr__res_high_po_0p69 l=4
Cw0 ib out 1e-15
Cw1 out ib 2e-15
Cw2 vdd out 3e-16
.ends mirror
