.subckt ota1 vdd vss gp gn outp outn vcm ib tune0 tune1 tune2 tune3

* bias mirrors
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vdsat under 0.12 V at ss_cold
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xtailsense tailsense ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailref tailref ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrefp biasp ib vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=1 ad=4.466 as=4.466 pd=31.38 ps=31.38
xdiodep biasp biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* keep-alive sinks
* These hold the first stage low while the input pair is starved at power-up. The outputs then rise and lift the gates through the cross-coupling resistors of int1.
xsinkp firstp ib vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xsinkn firstn ib vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

* input pair
xinp firstp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn firstn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* first-stage loads
xloadp firstp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xloadn firstn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58

* output stage
* gm2 >= 3.6 mS for the second pole
xdrvp outp firstp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdrvn outn firstn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrcp outp biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xsrcn outn biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* miller compensation
xzp outp zerop vss sky130_fd_pr__res_high_po_2p85 l=3.35
xzn outn zeron vss sky130_fd_pr__res_high_po_2p85 l=3.35
* Miller banks on the loop's code, so that gm over Cc follows the clock (Cnom 1.59 pF). Bottom
* plates sit on the output side and switches on the first-stage node, whose swing is the output's
* over the second-stage gain, so their resistance holds still. Each switch adds to Rz in its branch.
* nvt switches, binary widths: 33.6 um reads 135 ohm at ss, 85 C, so switch R C stays under a tenth of Rz Cc
* lvt ties as in int1
xccp firstp zerop sky130_fd_pr__cap_mim_m3_1 w=24.08 l=24.08
xcbp0 platep0 zerop sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
xcbp1 platep1 zerop sky130_fd_pr__cap_mim_m3_1 w=8.09 l=8.09
xcbp2 platep2 zerop sky130_fd_pr__cap_mim_m3_1 w=11.51 l=11.51
xcbp3 platep3 zerop sky130_fd_pr__cap_mim_m3_1 w=16.36 l=16.36
xcsp0 platep0 tune0 firstp vss sky130_fd_pr__nfet_03v3_nvt w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcsp1 platep1 tune1 firstp vss sky130_fd_pr__nfet_03v3_nvt w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xcsp2 platep2 tune2 firstp vss sky130_fd_pr__nfet_03v3_nvt w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18
xcsp3 platep3 tune3 firstp vss sky130_fd_pr__nfet_03v3_nvt w=33.6 l=0.5 ad=9.744 as=9.744 pd=67.78 ps=67.78
xctp0 platep0 tune0 zerop platep0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctp1 platep1 tune1 zerop platep1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctp2 platep2 tune2 zerop platep2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctp3 platep3 tune3 zerop platep3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xccn firstn zeron sky130_fd_pr__cap_mim_m3_1 w=24.08 l=24.08
xcbn0 platen0 zeron sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
xcbn1 platen1 zeron sky130_fd_pr__cap_mim_m3_1 w=8.09 l=8.09
xcbn2 platen2 zeron sky130_fd_pr__cap_mim_m3_1 w=11.51 l=11.51
xcbn3 platen3 zeron sky130_fd_pr__cap_mim_m3_1 w=16.36 l=16.36
xcsn0 platen0 tune0 firstn vss sky130_fd_pr__nfet_03v3_nvt w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcsn1 platen1 tune1 firstn vss sky130_fd_pr__nfet_03v3_nvt w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xcsn2 platen2 tune2 firstn vss sky130_fd_pr__nfet_03v3_nvt w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18
xcsn3 platen3 tune3 firstn vss sky130_fd_pr__nfet_03v3_nvt w=33.6 l=0.5 ad=9.744 as=9.744 pd=67.78 ps=67.78
xctn0 platen0 tune0 zeron platen0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctn1 platen1 tune1 zeron platen1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctn2 platen2 tune2 zeron platen2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctn3 platen3 tune3 zeron platen3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* common-mode sense, 200 kohm each to keep r2 the main load
xsensep outp sense vss sky130_fd_pr__res_high_po_0p69 l=432.8
xsensen outn sense vss sky130_fd_pr__res_high_po_0p69 l=432.8
* the bypass caps lead the sensed common mode past the pole of the sense resistors
xbypassp outp sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbypassn outn sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* common-mode amplifier
xcmsense cmfb sense tailsense vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmref cmref vcm tailref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* light degeneration, 2.4k, keeps the output common mode within 6 mV of vcm over the corners
xdegen tailsense tailref vss sky130_fd_pr__res_high_po_0p69 l=4
xcmdiode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.4 l=1 ad=5.916 as=5.916 pd=41.38 ps=41.38
xrefdiode cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.4 l=1 ad=5.916 as=5.916 pd=41.38 ps=41.38

.ends ota1
