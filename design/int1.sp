.include ota1.sp
.include rcref.sp

.subckt int1 vdd vss vcm ibi ibq sip sin sqp sqn gip gin gqp gqn v1ip v1in v1qp v1qn
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn

* amplifiers
xotai vdd vss gip gin v1ip v1in vcm ibi tune0 tune1 tune2 tune3 ota1
xotaq vdd vss gqp gqn v1qp v1qn vcm ibq tune0 tune1 tune2 tune3 ota1

* replica for the code search
xrcref vss cal0 cal1 cal2 cal3 rcp rcn rcref

* C1 banks: seventeen fixed units (0.74 Cnom) and branches of 1, 2, 4 and 8 units of 0.043 Cnom,
* Cnom 8.99 pF. Each branch's series switch sits on the summing node and its tie on the output,
* so an off branch holds no charge and never floats.
* units 13.8 and 13.71 um: with the array's wiring and ota1's share the extracted zero is 211 kHz at code 6
* nvt switches, binary widths: 80 um reads 78 ohm at ss, 1.62 V, 85 C, times 3.1 pF under a tenth of tau1
* lvt ties, the narrowest that the layout's strapping takes: they only discharge an off branch

* c1 of i, p side
xcip1 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip2 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip3 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip4 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip5 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip6 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip7 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip8 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip9 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip10 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip11 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip12 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip13 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip14 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip15 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip16 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcip17 sip v1in sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xbip0a pip0 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip1a pip1 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip1b pip1 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip2a pip2 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip2b pip2 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip2c pip2 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip2d pip2 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3a pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3b pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3c pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3d pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3e pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3f pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3g pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbip3h pip3 v1in sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsip0 pip0 tune0 sip vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsip1 pip1 tune1 sip vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsip2 pip2 tune2 sip vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsip3 pip3 tune3 sip vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xtip0 pip0 tune0 v1in pip0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtip1 pip1 tune1 v1in pip1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtip2 pip2 tune2 v1in pip2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtip3 pip3 tune3 v1in pip3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* c1 of i, n side
xcin1 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin2 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin3 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin4 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin5 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin6 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin7 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin8 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin9 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin10 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin11 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin12 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin13 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin14 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin15 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin16 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcin17 sin v1ip sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xbin0a pin0 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin1a pin1 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin1b pin1 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin2a pin2 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin2b pin2 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin2c pin2 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin2d pin2 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3a pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3b pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3c pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3d pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3e pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3f pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3g pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbin3h pin3 v1ip sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsin0 pin0 tune0 sin vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsin1 pin1 tune1 sin vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsin2 pin2 tune2 sin vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsin3 pin3 tune3 sin vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xtin0 pin0 tune0 v1ip pin0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtin1 pin1 tune1 v1ip pin1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtin2 pin2 tune2 v1ip pin2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtin3 pin3 tune3 v1ip pin3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* c1 of q, p side
xcqp1 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp2 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp3 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp4 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp5 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp6 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp7 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp8 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp9 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp10 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp11 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp12 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp13 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp14 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp15 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp16 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqp17 sqp v1qn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xbqp0a pqp0 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp1a pqp1 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp1b pqp1 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp2a pqp2 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp2b pqp2 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp2c pqp2 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp2d pqp2 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3a pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3b pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3c pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3d pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3e pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3f pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3g pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqp3h pqp3 v1qn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsqp0 pqp0 tune0 sqp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsqp1 pqp1 tune1 sqp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsqp2 pqp2 tune2 sqp vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsqp3 pqp3 tune3 sqp vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xtqp0 pqp0 tune0 v1qn pqp0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtqp1 pqp1 tune1 v1qn pqp1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtqp2 pqp2 tune2 v1qn pqp2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtqp3 pqp3 tune3 v1qn pqp3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* c1 of q, n side
xcqn1 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn2 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn3 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn4 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn5 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn6 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn7 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn8 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn9 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn10 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn11 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn12 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn13 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn14 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn15 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn16 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcqn17 sqn v1qp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xbqn0a pqn0 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn1a pqn1 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn1b pqn1 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn2a pqn2 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn2b pqn2 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn2c pqn2 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn2d pqn2 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3a pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3b pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3c pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3d pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3e pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3f pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3g pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbqn3h pqn3 v1qp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsqn0 pqn0 tune0 sqn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsqn1 pqn1 tune1 sqn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsqn2 pqn2 tune2 sqn vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsqn3 pqn3 tune3 sqn vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xtqn0 pqn0 tune0 v1qp pqn0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtqn1 pqn1 tune1 v1qp pqn1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtqn2 pqn2 tune2 v1qp pqn2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtqn3 pqn3 tune3 v1qp pqn3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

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
