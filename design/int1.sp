.include ota1.sp

.subckt int1 vdd vss vcm ibi ibq sip sin sqp sqn gip gin gqp gqn v1ip v1in v1qp v1qn

* amplifiers
xotai vdd vss gip gin v1ip v1in vcm ibi ota1
xotaq vdd vss gqp gqn v1qp v1qn vcm ibq ota1

* c1 of i, p side
xcip1 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip2 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip3 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip4 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip5 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip6 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip7 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcip8 sip v1in sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* c1 of i, n side
xcin1 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin2 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin3 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin4 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin5 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin6 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin7 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcin8 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* c1 of q, p side
xcqp1 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp2 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp3 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp4 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp5 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp6 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp7 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqp8 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* c1 of q, n side
xcqn1 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn2 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn3 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn4 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn5 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn6 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn7 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcqn8 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* cross-coupling, 75.4 kohm each
xrcip v1qn sip vss sky130_fd_pr__res_high_po w=2 l=463.25
xrcin v1qp sin vss sky130_fd_pr__res_high_po w=2 l=463.25
xrcqp v1ip sqp vss sky130_fd_pr__res_high_po w=2 l=463.25
xrcqn v1in sqn vss sky130_fd_pr__res_high_po w=2 l=463.25

* estimated wire load
cwire_sip sip vss 30f
cwire_sin sin vss 30f
cwire_sqp sqp vss 30f
cwire_sqn sqn vss 30f
cwire_v1ip v1ip vss 30f
cwire_v1in v1in vss 30f
cwire_v1qp v1qp vss 30f
cwire_v1qn v1qn vss 30f

.ends int1
