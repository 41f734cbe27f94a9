.subckt rcref vss cal0 cal1 cal2 cal3 rcp rcn

xr rcp x vss sky130_fd_pr__res_high_po_2p85 l=164.25

* the same bank as each side of c1 in int1
xcr1 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr2 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr3 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr4 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr5 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr6 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr7 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr8 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr9 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr10 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr11 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr12 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr13 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr14 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr15 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr16 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcr17 x rcn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xbr0a pr0 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr1a pr1 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr1b pr1 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr2a pr2 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr2b pr2 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr2c pr2 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr2d pr2 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3a pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3b pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3c pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3d pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3e pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3f pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3g pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xbr3h pr3 rcn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsr0 pr0 cal0 x vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsr1 pr1 cal1 x vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsr2 pr2 cal2 x vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsr3 pr3 cal3 x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xtr0 pr0 cal0 rcn pr0 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtr1 pr1 cal1 rcn pr1 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtr2 pr2 cal2 rcn pr2 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtr3 pr3 cal3 rcn pr3 sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends rcref
