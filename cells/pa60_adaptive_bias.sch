v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=col_p}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=col_n}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ib_output}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vb_out}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=adaptive_en}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vcc}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vss}
T {reference npn, 1/16 of the output arrays} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=ib_output}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib_output}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=er1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {matches an output emitter} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -300 0 0 {name=RR1 w=2u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -330 0 0 {name=l5 lab=er1}
C {lab_pin.sym} 60 -270 0 0 {name=l6 lab=vss}
T {200 ohm, half width of the 100 ohm ballast} 100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 0 0 {name=l7 lab=ib_output}
C {lab_pin.sym} 180 -400 0 0 {name=l8 lab=ib_output}
C {lab_pin.sym} 220 -370 0 0 {name=l9 lab=er2}
C {lab_pin.sym} 220 -400 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 260 -300 0 0 {name=RR2 w=2u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -330 0 0 {name=l11 lab=er2}
C {lab_pin.sym} 260 -270 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RF w=10u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l13 lab=ib_output}
C {lab_pin.sym} 600 -370 0 0 {name=l14 lab=vb_out}
T {25 ohm, isolates the reference from the centre tap} 640 -360 0 0 0.2 0.2 {}
T {detector mirror, short channel} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPM1 l=0.15u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l17 lab=g}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=g}
C {lab_pin.sym} 20 -130 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=vcc}
T {diode, bleed keeps it fast} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPM2 l=0.15u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l21 lab=ib_output}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=g}
C {lab_pin.sym} 220 -130 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 220 -100 0 0 {name=l24 lab=vcc}
T {adds into the reference} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RBB w=0.5u l=67.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 400 -70 0 0 {name=l26 lab=nbb}
T {about 20 ua} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l27 lab=nbb}
C {lab_pin.sym} 580 -100 0 0 {name=l28 lab=nbb}
C {lab_pin.sym} 620 -70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l30 lab=vss}
T {bleed reference} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MBL1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=g}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=nbb}
C {lab_pin.sym} 820 -70 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l34 lab=vss}
T {bleed, 5 units} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MBL2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l35 lab=g}
C {lab_pin.sym} 980 -100 0 0 {name=l36 lab=nbb}
C {lab_pin.sym} 1020 -70 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MBL3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l39 lab=g}
C {lab_pin.sym} 1180 -100 0 0 {name=l40 lab=nbb}
C {lab_pin.sym} 1220 -70 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MBL4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l43 lab=g}
C {lab_pin.sym} 1380 -100 0 0 {name=l44 lab=nbb}
C {lab_pin.sym} 1420 -70 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MBL5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l47 lab=g}
C {lab_pin.sym} 1580 -100 0 0 {name=l48 lab=nbb}
C {lab_pin.sym} 1620 -70 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MBC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l51 lab=ib_output}
C {lab_pin.sym} 780 100 0 0 {name=l52 lab=nbb}
C {lab_pin.sym} 820 130 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l54 lab=vss}
T {takes the mirrored bleed back out} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MBC2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l55 lab=ib_output}
C {lab_pin.sym} 980 100 0 0 {name=l56 lab=nbb}
C {lab_pin.sym} 1020 130 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MBC3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l59 lab=ib_output}
C {lab_pin.sym} 1180 100 0 0 {name=l60 lab=nbb}
C {lab_pin.sym} 1220 130 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MBC4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l63 lab=ib_output}
C {lab_pin.sym} 1380 100 0 0 {name=l64 lab=nbb}
C {lab_pin.sym} 1420 130 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MBC5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l67 lab=ib_output}
C {lab_pin.sym} 1580 100 0 0 {name=l68 lab=nbb}
C {lab_pin.sym} 1620 130 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l70 lab=vss}
T {half unit, the short-channel copy runs low} 1640 140 0 0 0.2 0.2 {}
T {class-b detector, degenerated} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CCP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l71 lab=col_p}
C {lab_pin.sym} 0 430 0 0 {name=l72 lab=bp}
T {24 ff, about half the collector swing on the bases} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RBP w=0.5u l=19.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l73 lab=vdet}
C {lab_pin.sym} 200 430 0 0 {name=l74 lab=bp}
T {10 kohm bias feed} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QDP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l75 lab=g}
C {lab_pin.sym} 380 400 0 0 {name=l76 lab=bp1}
C {sg13g2_pr/rppd.sym} 400 560 0 0 {name=RSP1 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 530 0 0 {name=lrp0a lab=bp}
C {lab_pin.sym} 400 590 0 0 {name=lrp0b lab=bp1}
T {base stopper, damps the detector's input at 48 ghz} 440 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 430 0 0 {name=l77 lab=edp1}
C {lab_pin.sym} 420 400 0 0 {name=l78 lab=vss}
T {four per side} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 500 0 0 {name=REP1 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 470 0 0 {name=l79 lab=edp1}
C {lab_pin.sym} 460 530 0 0 {name=l80 lab=vss}
T {650 ohm, linearizes the rectifier} 500 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QDP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=l81 lab=g}
C {lab_pin.sym} 580 400 0 0 {name=l82 lab=bp2}
C {sg13g2_pr/rppd.sym} 600 560 0 0 {name=RSP2 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 530 0 0 {name=lrp1a lab=bp}
C {lab_pin.sym} 600 590 0 0 {name=lrp1b lab=bp2}
C {lab_pin.sym} 620 430 0 0 {name=l83 lab=edp2}
C {lab_pin.sym} 620 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 660 500 0 0 {name=REP2 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 470 0 0 {name=l85 lab=edp2}
C {lab_pin.sym} 660 530 0 0 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QDP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 0 {name=l87 lab=g}
C {lab_pin.sym} 780 400 0 0 {name=l88 lab=bp3}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=RSP3 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 530 0 0 {name=lrp2a lab=bp}
C {lab_pin.sym} 800 590 0 0 {name=lrp2b lab=bp3}
C {lab_pin.sym} 820 430 0 0 {name=l89 lab=edp3}
C {lab_pin.sym} 820 400 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 860 500 0 0 {name=REP3 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 470 0 0 {name=l91 lab=edp3}
C {lab_pin.sym} 860 530 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QDP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 0 {name=l93 lab=g}
C {lab_pin.sym} 980 400 0 0 {name=l94 lab=bp4}
C {sg13g2_pr/rppd.sym} 1000 560 0 0 {name=RSP4 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 530 0 0 {name=lrp3a lab=bp}
C {lab_pin.sym} 1000 590 0 0 {name=lrp3b lab=bp4}
C {lab_pin.sym} 1020 430 0 0 {name=l95 lab=edp4}
C {lab_pin.sym} 1020 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 500 0 0 {name=REP4 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 470 0 0 {name=l97 lab=edp4}
C {lab_pin.sym} 1060 530 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CCN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l99 lab=col_n}
C {lab_pin.sym} 0 830 0 0 {name=l100 lab=bn}
T {24 ff, about half the collector swing on the bases} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RBN w=0.5u l=19.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l101 lab=vdet}
C {lab_pin.sym} 200 830 0 0 {name=l102 lab=bn}
T {10 kohm bias feed} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QDN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 0 {name=l103 lab=g}
C {lab_pin.sym} 380 800 0 0 {name=l104 lab=bn1}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=RSN1 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=lrn0a lab=bn}
C {lab_pin.sym} 400 990 0 0 {name=lrn0b lab=bn1}
T {base stopper, damps the detector's input at 48 ghz} 440 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 830 0 0 {name=l105 lab=edn1}
C {lab_pin.sym} 420 800 0 0 {name=l106 lab=vss}
T {four per side} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 900 0 0 {name=REN1 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 870 0 0 {name=l107 lab=edn1}
C {lab_pin.sym} 460 930 0 0 {name=l108 lab=vss}
T {650 ohm, linearizes the rectifier} 500 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QDN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=g}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=bn2}
C {sg13g2_pr/rppd.sym} 600 960 0 0 {name=RSN2 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 930 0 0 {name=lrn1a lab=bn}
C {lab_pin.sym} 600 990 0 0 {name=lrn1b lab=bn2}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=edn2}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 660 900 0 0 {name=REN2 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 870 0 0 {name=l113 lab=edn2}
C {lab_pin.sym} 660 930 0 0 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QDN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 770 0 0 {name=l115 lab=g}
C {lab_pin.sym} 780 800 0 0 {name=l116 lab=bn3}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=RSN3 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 930 0 0 {name=lrn2a lab=bn}
C {lab_pin.sym} 800 990 0 0 {name=lrn2b lab=bn3}
C {lab_pin.sym} 820 830 0 0 {name=l117 lab=edn3}
C {lab_pin.sym} 820 800 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 860 900 0 0 {name=REN3 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 870 0 0 {name=l119 lab=edn3}
C {lab_pin.sym} 860 930 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=QDN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 770 0 0 {name=l121 lab=g}
C {lab_pin.sym} 980 800 0 0 {name=l122 lab=bn4}
C {sg13g2_pr/rppd.sym} 1000 960 0 0 {name=RSN4 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 930 0 0 {name=lrn3a lab=bn}
C {lab_pin.sym} 1000 990 0 0 {name=lrn3b lab=bn4}
C {lab_pin.sym} 1020 830 0 0 {name=l123 lab=edn4}
C {lab_pin.sym} 1020 800 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 900 0 0 {name=REN4 w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 870 0 0 {name=l125 lab=edn4}
C {lab_pin.sym} 1060 930 0 0 {name=l126 lab=vss}
T {detector bias, 2 ua per detector device} 0 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RDET w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 0 1230 0 0 {name=l128 lab=vdet}
T {about 5 ua} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QBR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 0 0 {name=l129 lab=vdet}
C {lab_pin.sym} 180 1200 0 0 {name=l130 lab=vdet}
C {lab_pin.sym} 220 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l132 lab=vss}
T {two emitters at 5 ua, detector idles near conduction} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QBR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=vdet}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=vdet}
C {lab_pin.sym} 420 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l137 lab=vdet}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=en_b}
C {lab_pin.sym} 820 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l140 lab=vss}
T {opens the loop} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l141 lab=en_b}
C {lab_pin.sym} 980 1200 0 0 {name=l142 lab=adaptive_en}
C {lab_pin.sym} 1020 1170 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} 1020 1200 0 0 {name=l144 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l145 lab=en_b}
C {lab_pin.sym} 980 1400 0 0 {name=l146 lab=adaptive_en}
C {lab_pin.sym} 1020 1430 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l148 lab=vss}
