.subckt ota2 vdd vss gp gn outp outn vcm ib

* bias
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpbn pb ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xpcn pcas ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.35 V of cascode headroom above the output at the locked corners, 10 mV at 1.62 V and 85 C
xncp ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sinks keep 80 mV over vdsat at ss_cold

* input pair
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ vdsat near 0.1 V for the tail headroom at ss_cold
xinp foldp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn foldn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding sources, mostly under cmfb control
* with most of the current controlled, the mirror-ratio error over the corners moves the output common mode little
xtopp foldp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtopn foldn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrimp foldp cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xtrimn foldn cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* cascodes, the pmos pair near weak inversion for a low vsg
xcasp outn pcas foldp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcasn outp pcas foldn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xncasp outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncasn outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn sinkn ib vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsinkp sinkp ib vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* common-mode sense, 500 kohm each
* a plain pair against the averaged outputs holds the common mode within 6 mV of vcm, close to ota1, so the comparator weight stays put
xsensep outp sense vss sky130_fd_pr__res_high_po_0p35 l=501.6
xsensen outn sense vss sky130_fd_pr__res_high_po_0p35 l=501.6
xbypassp outp sense sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbypassn outn sense sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* common-mode amplifier
xsinkcm cms ib vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcmsense cmx sense cms vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcmref cmy vcm cms vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcmx cmx cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.1 l=1 ad=2.059 as=2.059 pd=14.78 ps=14.78
xcmy cmy cmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.1 l=1 ad=2.059 as=2.059 pd=14.78 ps=14.78

* output load, sets the loop crossover
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

.ends ota2
