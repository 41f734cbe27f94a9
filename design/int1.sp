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

* cross-coupling, 75.4 kohm each in four segments
xrcip1 v1qn rcip1 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcip2 rcip1 rcip2 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcip3 rcip2 rcip3 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcip4 rcip3 sip vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcin1 v1qp rcin1 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcin2 rcin1 rcin2 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcin3 rcin2 rcin3 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcin4 rcin3 sin vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqp1 v1ip rcqp1 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqp2 rcqp1 rcqp2 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqp3 rcqp2 rcqp3 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqp4 rcqp3 sqp vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqn1 v1in rcqn1 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqn2 rcqn1 rcqn2 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqn3 rcqn2 rcqn3 vss sky130_fd_pr__res_high_po_2p85 l=164.25
xrcqn4 rcqn3 sqn vss sky130_fd_pr__res_high_po_2p85 l=164.25

.ends int1
