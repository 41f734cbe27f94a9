.subckt dac vdd vss vrefp vrefn range b phd phz sp sn

* bit and range inverters
xbnn bn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp bn b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdn wide range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdp wide range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* leg 1 drivers
* spare nand inputs tied high give leg 1 the same delay as legs 2 to 4
xa1n1 dna phd a1s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n2 a1s1 b a1s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n3 a1s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p1 dna phd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1p2 dna b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1p3 dna vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n dpa dna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p dpa dna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n dma dpa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa3p dma dpa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xa4n1 una phd a4s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4n2 a4s1 bn a4s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4n3 a4s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4p1 una phd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4p2 una bn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4p3 una vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa5n upa una vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa5p upa una vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa6n uma upa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa6p uma upa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xa7n1 zna phz a7s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa7n2 a7s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa7p1 zna phz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa7p2 zna vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa8n zpa zna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8p zpa zna vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa9n zma zpa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa9p zma zpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* legs 2 to 4 drivers
xb1n1 dnb phd b1s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1n2 b1s1 b b1s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1n3 b1s2 wide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1p1 dnb phd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p2 dnb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p3 dnb wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n dpb dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p dpb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3n dmb dpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3p dmb dpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xb4n1 unb phd b4s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4n2 b4s1 bn b4s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4n3 b4s2 wide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4p1 unb phd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4p2 unb bn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4p3 unb wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5n upb unb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5p upb unb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6n umb upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6p umb upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xb7n1 znb phz b7s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb7n2 b7s1 wide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb7p1 znb phz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb7p2 znb wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb8n zpb znb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb8p zpb znb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb9n zmb zpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb9p zmb zpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load, drivers to legs 2 to 4
cwdpb dpb vss 8f
cwdmb dmb vss 8f
cwupb upb vss 8f
cwumb umb vss 8f
cwzpb zpb vss 8f
cwzmb zmb vss 8f

* legs, p side
* two res_high_po_2p85 segments of 85.49 um, 19.76 kohm with the contact heads, the device of
* every loop resistor so that the full-scale charge tracks rcref at the res corners
xrp1a sp lp1m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp1b lp1m lp1 vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp2a sp lp2m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp2b lp2m lp2 vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp3a sp lp3m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp3b lp3m lp3 vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp4a sp lp4m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrp4b lp4m lp4 vss sky130_fd_pr__res_high_po_2p85 l=85.49

* legs, n side
xrn1a sn ln1m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn1b ln1m ln1 vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn2a sn ln2m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn2b ln2m ln2 vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn3a sn ln3m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn3b ln3m ln3 vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn4a sn ln4m vss sky130_fd_pr__res_high_po_2p85 l=85.49
xrn4b ln4m ln4 vss sky130_fd_pr__res_high_po_2p85 l=85.49

* reference switches, p side
* sized for at most 400 ohm, 2 % of a leg, at ss_cold
xsp1p lp1 uma vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsp1n lp1 dpa vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp2p lp2 umb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsp2n lp2 dpb vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp3p lp3 umb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsp3n lp3 dpb vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp4p lp4 umb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsp4n lp4 dpb vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference switches, n side
xsn1p ln1 dma vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsn1n ln1 upa vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn2p ln2 dmb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsn2n ln2 upb vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn3p ln3 dmb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsn3n ln3 upb vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn4p ln4 dmb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsn4n ln4 upb vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* return-to-zero shorts
* transmission gates, because the leg ends sit near vcm where neither device alone conducts at ss_cold
xz1n lp1 zpa ln1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz1p lp1 zma ln1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz2n lp2 zpb ln2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz2p lp2 zmb ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz3n lp3 zpb ln3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz3p lp3 zmb ln3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz4n lp4 zpb ln4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz4p lp4 zmb ln4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dac
