.include ota2.sp

.subckt int2 vdd vss vcm ibi ibq v1ip v1in v1qp v1qn sip sin sqp sqn gip gin gqp gqn v2ip v2in v2qp v2qn
+ tune0 tune1 tune2 tune3

* amplifiers
xotai vdd vss gip gin v2ip v2in vcm ibi ota2
xotaq vdd vss gqp gqn v2qp v2qn vcm ibq ota2

* input resistors, 13 kohm
* every loop resistor is res_high_po_2p85, the device of rcref, so that the loop's RC products
* follow the searched code at the res corners
xr2ip v1ip sip vss sky130_fd_pr__res_high_po_2p85 l=112.70
xr2in v1in sin vss sky130_fd_pr__res_high_po_2p85 l=112.70
xr2qp v1qp sqp vss sky130_fd_pr__res_high_po_2p85 l=112.70
xr2qn v1qn sqn vss sky130_fd_pr__res_high_po_2p85 l=112.70

* c2 banks
* ota2's finite gain adds (C2 + CL)(1/R2 + 1/Rc2)/gm, about 0.44 pF at code 6, so each integrator
* acts as 2 pF. Branches of 1, 2, 4 and 8 units of 86 fF (0.043 of 2 pF), and a fixed part of
* 1.045 pF trimmed to 790 kHz at tt and code 6. Because the added part grows with C2, the code steps
* the effective capacitance 13 % more steeply than 0.043 of 2 pF, which offsets the added part's
* drift against rcref over the corners: at the searched code int2 resonates within 1.3 % of 790 kHz
* at every corner and crossing, where 76 fF units, exact at tt, leave 4 %.
* nvt switches, binary widths: 16 um reads about 200 ohm at ss, 1.62 V, 85 C, so the largest
* branch's time constant is under a twentieth of tau2 there

* c2 of i, p side
xc2ip sip v2in sky130_fd_pr__cap_mim_m3_1 w=22.69 l=22.69
xbip0a pip0 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip1a pip1 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip1b pip1 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip2a pip2 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip2b pip2 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip2c pip2 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip2d pip2 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3a pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3b pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3c pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3d pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3e pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3f pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3g pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbip3h pip3 v2in sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xsip0 pip0 tune0 sip vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsip1 pip1 tune1 sip vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsip2 pip2 tune2 sip vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsip3 pip3 tune3 sip vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtip0 pip0 tune0 v2in pip0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtip1 pip1 tune1 v2in pip1 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtip2 pip2 tune2 v2in pip2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtip3 pip3 tune3 v2in pip3 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* c2 of i, n side
xc2in sin v2ip sky130_fd_pr__cap_mim_m3_1 w=22.69 l=22.69
xbin0a pin0 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin1a pin1 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin1b pin1 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin2a pin2 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin2b pin2 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin2c pin2 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin2d pin2 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3a pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3b pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3c pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3d pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3e pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3f pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3g pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbin3h pin3 v2ip sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xsin0 pin0 tune0 sin vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin1 pin1 tune1 sin vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin2 pin2 tune2 sin vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsin3 pin3 tune3 sin vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtin0 pin0 tune0 v2ip pin0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtin1 pin1 tune1 v2ip pin1 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtin2 pin2 tune2 v2ip pin2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtin3 pin3 tune3 v2ip pin3 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* c2 of q, p side
xc2qp sqp v2qn sky130_fd_pr__cap_mim_m3_1 w=22.69 l=22.69
xbqp0a pqp0 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp1a pqp1 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp1b pqp1 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp2a pqp2 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp2b pqp2 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp2c pqp2 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp2d pqp2 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3a pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3b pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3c pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3d pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3e pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3f pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3g pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqp3h pqp3 v2qn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xsqp0 pqp0 tune0 sqp vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqp1 pqp1 tune1 sqp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqp2 pqp2 tune2 sqp vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsqp3 pqp3 tune3 sqp vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtqp0 pqp0 tune0 v2qn pqp0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtqp1 pqp1 tune1 v2qn pqp1 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtqp2 pqp2 tune2 v2qn pqp2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtqp3 pqp3 tune3 v2qn pqp3 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* c2 of q, n side
xc2qn sqn v2qp sky130_fd_pr__cap_mim_m3_1 w=22.69 l=22.69
xbqn0a pqn0 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn1a pqn1 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn1b pqn1 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn2a pqn2 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn2b pqn2 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn2c pqn2 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn2d pqn2 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3a pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3b pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3c pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3d pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3e pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3f pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3g pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xbqn3h pqn3 v2qp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xsqn0 pqn0 tune0 sqn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqn1 pqn1 tune1 sqn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqn2 pqn2 tune2 sqn vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsqn3 pqn3 tune3 sqn vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtqn0 pqn0 tune0 v2qp pqn0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtqn1 pqn1 tune1 v2qp pqn1 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtqn2 pqn2 tune2 v2qp pqn2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtqn3 pqn3 tune3 v2qp pqn3 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* cross-coupling, 101 kohm each in six segments, none longer than an rc1 segment
xrc2ip1 v2qn rcip1 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2ip2 rcip1 rcip2 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2ip3 rcip2 rcip3 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2ip4 rcip3 rcip4 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2ip5 rcip4 rcip5 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2ip6 rcip5 sip vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2in1 v2qp rcin1 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2in2 rcin1 rcin2 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2in3 rcin2 rcin3 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2in4 rcin3 rcin4 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2in5 rcin4 rcin5 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2in6 rcin5 sin vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qp1 v2ip rcqp1 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qp2 rcqp1 rcqp2 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qp3 rcqp2 rcqp3 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qp4 rcqp3 rcqp4 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qp5 rcqp4 rcqp5 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qp6 rcqp5 sqp vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qn1 v2in rcqn1 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qn2 rcqn1 rcqn2 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qn3 rcqn2 rcqn3 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qn4 rcqn3 rcqn4 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qn5 rcqn4 rcqn5 vss sky130_fd_pr__res_high_po_2p85 l=146.31
xrc2qn6 rcqn5 sqn vss sky130_fd_pr__res_high_po_2p85 l=146.31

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
