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
* The rc charges through a current source set by the delay lock below. A plain rc spread from 2.0 to 4.1 ns
* between fast-cold and slow-hot crossings, more than the loop fit allows, so the lock ties the delay to the period.
* only the slow charge of ra is timed, and xs1n empties it at once
* the set path has one inverter more than the reset path to match the extra nand delay of the latch reset
xs0n sa cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs0p sa cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1i ia vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p ma sa ia vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1r ma ra vss sky130_fd_pr__res_high_po_0p69 l=30.7
xs1n ra sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1c ra vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xs2n setn ra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2p setn ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay of the falling edge, same network
xr1i ib vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1p mb cb ib vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1r mb rb vss sky130_fd_pr__res_high_po_0p69 l=30.7
xr1n rb cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1c rb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr2n resetn rb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p resetn rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay lock
* Two copies of the rising-edge delay, each followed by a stand-in for the latch, phase and switch drivers,
* are timed against the falling clock edge. vctrl settles where the replica edge leads that edge by about
* 0.5 ns, so the dac pulse starts near T/4 after ck at every corner.
* stage a
xq0n qa cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq0p qa cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1i iqa vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1p mqa qa iqa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1r mqa rqa vss sky130_fd_pr__res_high_po_0p69 l=30.7
xq1n rqa qa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1c rqa vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xq2n qn1 rqa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2p qn1 rqa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* logic stand-in, six stages
xq31n qb1 qn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq31p qb1 qn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq32n qb2 qb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq32p qb2 qb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq33n qb3 qb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq33p qb3 qb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xq34n qb4 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq34p qb4 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq35n qb5 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq35p qb5 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq36n qb6 qb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq36p qb6 qb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcq3 vss qb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcq6 vss qb6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage b, started by stage a
xq7i iqb vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq7p mqb qb6 iqb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq7r mqb rqb vss sky130_fd_pr__res_high_po_0p69 l=30.7
xq7n rqb qb6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq7c rqb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xq8n qn2 rqb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq8p qn2 rqb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* logic stand-in, the nand with cb is the phase detector
xq91n qc1 qn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq91p qc1 qn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq92n qc2 qc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq92p qc2 qc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq93n qc3 qc2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq93p qc3 qc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xq94n qc4 qc3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq94p qc4 qc3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq95n qc5 qc4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq95p qc5 qc4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 pumpn qc5 pd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd2 pd1 cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd3 pumpn qc5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 pumpn cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcq8 vss qc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump up while the replica edge leads the falling clock edge, steady leak down
* vctrl starts from 0 V, the shortest delay, and a replica edge later than the falling clock edge gives no pulse, so there is no false lock
xup pu pumpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrup pu vctrl vss sky130_fd_pr__res_high_po_0p69 l=20.1
xrdn vctrl vss vss sky130_fd_pr__res_high_po_0p35 l=310.6
xcl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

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
