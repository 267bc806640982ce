v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=code0}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=code1}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=code2}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=code3}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=code4}
C {opin.sym} -600 -300 0 0 {name=p6 lab=ib_output}
C {opin.sym} -600 -280 0 0 {name=p7 lab=ib_driver}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
T {delta-vbe / r reference, 10 ua per branch} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPA l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=na}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=na}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vcc}
T {unit pmos, 1 ua/um} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=na}
C {lab_pin.sym} 220 -430 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=vcc}
T {same as mpa} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=na}
C {lab_pin.sym} 420 -430 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vcc}
T {ptat share of the sink diode, 2 ua} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vss}
T {single emitter} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=na}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=ne}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vss}
T {ratio 8, repeated} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=na}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 620 -170 0 0 {name=l23 lab=ne}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=na}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=ne}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 0 {name=l29 lab=na}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 1020 -170 0 0 {name=l31 lab=ne}
C {lab_pin.sym} 1020 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 lab=na}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 lab=ne}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -230 0 0 {name=l37 lab=na}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1420 -170 0 0 {name=l39 lab=ne}
C {lab_pin.sym} 1420 -200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -230 0 0 {name=l41 lab=na}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1620 -170 0 0 {name=l43 lab=ne}
C {lab_pin.sym} 1620 -200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -200 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -230 0 0 {name=l45 lab=na}
C {lab_pin.sym} 1780 -200 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1820 -170 0 0 {name=l47 lab=ne}
C {lab_pin.sym} 1820 -200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R0 w=1u l=22.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l49 lab=ne}
C {lab_pin.sym} 2000 -170 0 0 {name=l50 lab=vss}
T {vt ln8 / 10 ua} 2040 -160 0 0 0.2 0.2 {}
T {vbe / r term, 7.5 ua at 27 c, cancels the ptat slope} 2400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPC l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l501 lab=ncc}
C {lab_pin.sym} 2380 -400 0 0 {name=l502 lab=na}
C {lab_pin.sym} 2420 -430 0 0 {name=l503 lab=vcc}
C {lab_pin.sym} 2420 -400 0 0 {name=l504 lab=vcc}
T {ptat collector current, as qa} 2440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MPF l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 0 {name=l505 lab=nf}
C {lab_pin.sym} 2580 -400 0 0 {name=l506 lab=nf}
C {lab_pin.sym} 2620 -430 0 0 {name=l507 lab=vcc}
C {lab_pin.sym} 2620 -400 0 0 {name=l508 lab=vcc}
T {diode of the vbe / r current} 2640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MPG l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 0 {name=l509 lab=nv}
C {lab_pin.sym} 2780 -400 0 0 {name=l510 lab=nf}
C {lab_pin.sym} 2820 -430 0 0 {name=l511 lab=vcc}
C {lab_pin.sym} 2820 -400 0 0 {name=l512 lab=vcc}
T {drives r1 and the base of qc} 2840 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MPS l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 0 {name=l513 lab=nbias}
C {lab_pin.sym} 2980 -400 0 0 {name=l514 lab=nf}
C {lab_pin.sym} 3020 -430 0 0 {name=l515 lab=vcc}
C {lab_pin.sym} 3020 -400 0 0 {name=l516 lab=vcc}
T {adds the vbe / r current to the sink diode} 3040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -200 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -230 0 0 {name=l517 lab=ncc}
C {lab_pin.sym} 2380 -200 0 0 {name=l518 lab=nv}
C {lab_pin.sym} 2420 -170 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 2420 -200 0 0 {name=l520 lab=vss}
T {same density as qa} 2440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MNF l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l521 lab=nf}
C {lab_pin.sym} 2580 -200 0 0 {name=l522 lab=ncc}
C {lab_pin.sym} 2620 -170 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l524 lab=vss}
T {holds qc collector near 0.55 v, out of saturation} 2640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -200 0 0 {name=R1 w=1u l=370u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -230 0 0 {name=l525 lab=nv}
C {lab_pin.sym} 2800 -170 0 0 {name=l526 lab=vss}
T {0.73 v / 7.5 ua, sized for zero drift of the output pair} 2840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -200 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l527 lab=nv}
C {lab_pin.sym} 3000 -170 0 0 {name=l528 lab=ncc}
T {0.5 pf miller across qc, settles the loop in 20 ns} 3040 -160 0 0 0.2 0.2 {}
T {start-up} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MSP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l51 lab=ns}
C {lab_pin.sym} -20 100 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 20 100 0 0 {name=l54 lab=vcc}
T {weak pull-up, under 1 ua} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l55 lab=ns}
C {lab_pin.sym} 180 100 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 220 130 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l58 lab=vss}
T {pulls the kick off once the sinks carry current} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l59 lab=na}
C {lab_pin.sym} 380 100 0 0 {name=l60 lab=ns}
C {lab_pin.sym} 420 130 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l62 lab=vss}
T {kicks the pmos gate} 440 140 0 0 0.2 0.2 {}
T {sink bias, 2.5 ua per unit} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vss}
T {4 units, 4 um2 each} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MND2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 180 400 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MND3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 380 400 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MND4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 580 400 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l78 lab=vss}
T {base sinks, 34 units, the detector idle adds about two more} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MU_base_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=nd}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MU_base_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l83 lab=nd}
C {lab_pin.sym} 180 600 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 220 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MU_base_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l87 lab=nd}
C {lab_pin.sym} 380 600 0 0 {name=l88 lab=nbias}
C {lab_pin.sym} 420 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MU_base_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l91 lab=nd}
C {lab_pin.sym} 580 600 0 0 {name=l92 lab=nbias}
C {lab_pin.sym} 620 630 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MU_base_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l95 lab=nd}
C {lab_pin.sym} 780 600 0 0 {name=l96 lab=nbias}
C {lab_pin.sym} 820 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MU_base_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l99 lab=nd}
C {lab_pin.sym} 980 600 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 1020 630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MU_base_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l103 lab=nd}
C {lab_pin.sym} 1180 600 0 0 {name=l104 lab=nbias}
C {lab_pin.sym} 1220 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MU_base_8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l107 lab=nd}
C {lab_pin.sym} 1380 600 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 1420 630 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MU_base_9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l111 lab=nd}
C {lab_pin.sym} 1580 600 0 0 {name=l112 lab=nbias}
C {lab_pin.sym} 1620 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MU_base_10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l115 lab=nd}
C {lab_pin.sym} 1780 600 0 0 {name=l116 lab=nbias}
C {lab_pin.sym} 1820 630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MU_base_11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l119 lab=nd}
C {lab_pin.sym} 1980 600 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 2020 630 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MU_base_12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l123 lab=nd}
C {lab_pin.sym} 2180 600 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 2220 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MU_base_13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l127 lab=nd}
C {lab_pin.sym} 2380 600 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 2420 630 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MU_base_14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l131 lab=nd}
C {lab_pin.sym} 2580 600 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 2620 630 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MU_base_15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l135 lab=nd}
C {lab_pin.sym} 2780 600 0 0 {name=l136 lab=nbias}
C {lab_pin.sym} 2820 630 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MU_base_16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l139 lab=nd}
C {lab_pin.sym} 2980 600 0 0 {name=l140 lab=nbias}
C {lab_pin.sym} 3020 630 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MU_base_17 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l143 lab=nd}
C {lab_pin.sym} 3180 600 0 0 {name=l144 lab=nbias}
C {lab_pin.sym} 3220 630 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 3220 600 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MU_base_18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l147 lab=nd}
C {lab_pin.sym} -20 800 0 0 {name=l148 lab=nbias}
C {lab_pin.sym} 20 830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MU_base_19 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l151 lab=nd}
C {lab_pin.sym} 180 800 0 0 {name=l152 lab=nbias}
C {lab_pin.sym} 220 830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MU_base_20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l155 lab=nd}
C {lab_pin.sym} 380 800 0 0 {name=l156 lab=nbias}
C {lab_pin.sym} 420 830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MU_base_21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l159 lab=nd}
C {lab_pin.sym} 580 800 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 620 830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MU_base_22 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l163 lab=nd}
C {lab_pin.sym} 780 800 0 0 {name=l164 lab=nbias}
C {lab_pin.sym} 820 830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MU_base_23 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l167 lab=nd}
C {lab_pin.sym} 980 800 0 0 {name=l168 lab=nbias}
C {lab_pin.sym} 1020 830 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MU_base_24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l171 lab=nd}
C {lab_pin.sym} 1180 800 0 0 {name=l172 lab=nbias}
C {lab_pin.sym} 1220 830 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MU_base_25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l175 lab=nd}
C {lab_pin.sym} 1380 800 0 0 {name=l176 lab=nbias}
C {lab_pin.sym} 1420 830 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MU_base_26 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l179 lab=nd}
C {lab_pin.sym} 1580 800 0 0 {name=l180 lab=nbias}
C {lab_pin.sym} 1620 830 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MU_base_27 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l183 lab=nd}
C {lab_pin.sym} 1780 800 0 0 {name=l184 lab=nbias}
C {lab_pin.sym} 1820 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MU_base_28 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l187 lab=nd}
C {lab_pin.sym} 1980 800 0 0 {name=l188 lab=nbias}
C {lab_pin.sym} 2020 830 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MU_base_29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l191 lab=nd}
C {lab_pin.sym} 2180 800 0 0 {name=l192 lab=nbias}
C {lab_pin.sym} 2220 830 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MU_base_30 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l195 lab=nd}
C {lab_pin.sym} 2380 800 0 0 {name=l196 lab=nbias}
C {lab_pin.sym} 2420 830 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MU_base_31 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l199 lab=nd}
C {lab_pin.sym} 2580 800 0 0 {name=l200 lab=nbias}
C {lab_pin.sym} 2620 830 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2620 800 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MU_base_32 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l203 lab=nd}
C {lab_pin.sym} 2780 800 0 0 {name=l204 lab=nbias}
C {lab_pin.sym} 2820 830 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MU_base_33 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l207 lab=nd}
C {lab_pin.sym} 2980 800 0 0 {name=l208 lab=nbias}
C {lab_pin.sym} 3020 830 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 3020 800 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MU_base_34 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l211 lab=nd}
C {lab_pin.sym} 3180 800 0 0 {name=l212 lab=nbias}
C {lab_pin.sym} 3220 830 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 3220 800 0 0 {name=l214 lab=vss}
T {bit0 sinks, 1 units} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MU_bit0_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l215 lab=d0}
C {lab_pin.sym} -20 1200 0 0 {name=l216 lab=nbias}
C {lab_pin.sym} 20 1230 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l218 lab=vss}
T {bit1 sinks, 2 units} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MU_bit1_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l219 lab=d1}
C {lab_pin.sym} -20 1600 0 0 {name=l220 lab=nbias}
C {lab_pin.sym} 20 1630 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MU_bit1_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l223 lab=d1}
C {lab_pin.sym} 180 1600 0 0 {name=l224 lab=nbias}
C {lab_pin.sym} 220 1630 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l226 lab=vss}
T {bit2 sinks, 4 units} 0 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MU_bit2_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l227 lab=d2}
C {lab_pin.sym} -20 2000 0 0 {name=l228 lab=nbias}
C {lab_pin.sym} 20 2030 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MU_bit2_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l231 lab=d2}
C {lab_pin.sym} 180 2000 0 0 {name=l232 lab=nbias}
C {lab_pin.sym} 220 2030 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MU_bit2_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l235 lab=d2}
C {lab_pin.sym} 380 2000 0 0 {name=l236 lab=nbias}
C {lab_pin.sym} 420 2030 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MU_bit2_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l239 lab=d2}
C {lab_pin.sym} 580 2000 0 0 {name=l240 lab=nbias}
C {lab_pin.sym} 620 2030 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l242 lab=vss}
T {bit3 sinks, 8 units} 0 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MU_bit3_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l243 lab=d3}
C {lab_pin.sym} -20 2400 0 0 {name=l244 lab=nbias}
C {lab_pin.sym} 20 2430 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MU_bit3_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l247 lab=d3}
C {lab_pin.sym} 180 2400 0 0 {name=l248 lab=nbias}
C {lab_pin.sym} 220 2430 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MU_bit3_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l251 lab=d3}
C {lab_pin.sym} 380 2400 0 0 {name=l252 lab=nbias}
C {lab_pin.sym} 420 2430 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MU_bit3_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l255 lab=d3}
C {lab_pin.sym} 580 2400 0 0 {name=l256 lab=nbias}
C {lab_pin.sym} 620 2430 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MU_bit3_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l259 lab=d3}
C {lab_pin.sym} 780 2400 0 0 {name=l260 lab=nbias}
C {lab_pin.sym} 820 2430 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MU_bit3_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l263 lab=d3}
C {lab_pin.sym} 980 2400 0 0 {name=l264 lab=nbias}
C {lab_pin.sym} 1020 2430 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MU_bit3_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l267 lab=d3}
C {lab_pin.sym} 1180 2400 0 0 {name=l268 lab=nbias}
C {lab_pin.sym} 1220 2430 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MU_bit3_8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l271 lab=d3}
C {lab_pin.sym} 1380 2400 0 0 {name=l272 lab=nbias}
C {lab_pin.sym} 1420 2430 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=l274 lab=vss}
T {bit4 sinks, 16 units} 0 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MU_bit4_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l275 lab=d4}
C {lab_pin.sym} -20 2800 0 0 {name=l276 lab=nbias}
C {lab_pin.sym} 20 2830 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=MU_bit4_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l279 lab=d4}
C {lab_pin.sym} 180 2800 0 0 {name=l280 lab=nbias}
C {lab_pin.sym} 220 2830 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 220 2800 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MU_bit4_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l283 lab=d4}
C {lab_pin.sym} 380 2800 0 0 {name=l284 lab=nbias}
C {lab_pin.sym} 420 2830 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 420 2800 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MU_bit4_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l287 lab=d4}
C {lab_pin.sym} 580 2800 0 0 {name=l288 lab=nbias}
C {lab_pin.sym} 620 2830 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 620 2800 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MU_bit4_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l291 lab=d4}
C {lab_pin.sym} 780 2800 0 0 {name=l292 lab=nbias}
C {lab_pin.sym} 820 2830 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 820 2800 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2800 0 0 {name=MU_bit4_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=l295 lab=d4}
C {lab_pin.sym} 980 2800 0 0 {name=l296 lab=nbias}
C {lab_pin.sym} 1020 2830 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1020 2800 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MU_bit4_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l299 lab=d4}
C {lab_pin.sym} 1180 2800 0 0 {name=l300 lab=nbias}
C {lab_pin.sym} 1220 2830 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=MU_bit4_8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 0 {name=l303 lab=d4}
C {lab_pin.sym} 1380 2800 0 0 {name=l304 lab=nbias}
C {lab_pin.sym} 1420 2830 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1420 2800 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MU_bit4_9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l307 lab=d4}
C {lab_pin.sym} 1580 2800 0 0 {name=l308 lab=nbias}
C {lab_pin.sym} 1620 2830 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1620 2800 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MU_bit4_10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l311 lab=d4}
C {lab_pin.sym} 1780 2800 0 0 {name=l312 lab=nbias}
C {lab_pin.sym} 1820 2830 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1820 2800 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MU_bit4_11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l315 lab=d4}
C {lab_pin.sym} 1980 2800 0 0 {name=l316 lab=nbias}
C {lab_pin.sym} 2020 2830 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2020 2800 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2800 0 0 {name=MU_bit4_12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2770 0 0 {name=l319 lab=d4}
C {lab_pin.sym} 2180 2800 0 0 {name=l320 lab=nbias}
C {lab_pin.sym} 2220 2830 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 2220 2800 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2800 0 0 {name=MU_bit4_13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 0 {name=l323 lab=d4}
C {lab_pin.sym} 2380 2800 0 0 {name=l324 lab=nbias}
C {lab_pin.sym} 2420 2830 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 2420 2800 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2800 0 0 {name=MU_bit4_14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2770 0 0 {name=l327 lab=d4}
C {lab_pin.sym} 2580 2800 0 0 {name=l328 lab=nbias}
C {lab_pin.sym} 2620 2830 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 2620 2800 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2800 0 0 {name=MU_bit4_15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2770 0 0 {name=l331 lab=d4}
C {lab_pin.sym} 2780 2800 0 0 {name=l332 lab=nbias}
C {lab_pin.sym} 2820 2830 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 2820 2800 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2800 0 0 {name=MU_bit4_16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 0 {name=l335 lab=d4}
C {lab_pin.sym} 2980 2800 0 0 {name=l336 lab=nbias}
C {lab_pin.sym} 3020 2830 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 3020 2800 0 0 {name=l338 lab=vss}
T {bit 0 steering} 4000 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=MI1P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 0 {name=l339 lab=cb0}
C {lab_pin.sym} 3980 600 0 0 {name=l340 lab=code0}
C {lab_pin.sym} 4020 570 0 0 {name=l341 lab=vcc}
C {lab_pin.sym} 4020 600 0 0 {name=l342 lab=vcc}
T {input inverter} 4040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 800 0 0 {name=MI1N0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 770 0 0 {name=l343 lab=cb0}
C {lab_pin.sym} 3980 800 0 0 {name=l344 lab=code0}
C {lab_pin.sym} 4020 830 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 4020 800 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MI2P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 630 0 0 {name=l347 lab=ct0}
C {lab_pin.sym} 4180 600 0 0 {name=l348 lab=cb0}
C {lab_pin.sym} 4220 570 0 0 {name=l349 lab=vcc}
C {lab_pin.sym} 4220 600 0 0 {name=l350 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MI2N0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 0 {name=l351 lab=ct0}
C {lab_pin.sym} 4180 800 0 0 {name=l352 lab=cb0}
C {lab_pin.sym} 4220 830 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 4220 800 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=MSW0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=l355 lab=nd}
C {lab_pin.sym} 3980 1000 0 0 {name=l356 lab=ct0}
C {lab_pin.sym} 4020 1030 0 0 {name=l357 lab=d0}
C {lab_pin.sym} 4020 1000 0 0 {name=l358 lab=vss}
T {to the output mirror} 4040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1000 0 0 {name=MDP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 0 {name=l359 lab=vcc}
C {lab_pin.sym} 4180 1000 0 0 {name=l360 lab=cb0}
C {lab_pin.sym} 4220 1030 0 0 {name=l361 lab=d0}
C {lab_pin.sym} 4220 1000 0 0 {name=l362 lab=vss}
T {dump to vcc} 4240 1040 0 0 0.2 0.2 {}
T {bit 1 steering} 5000 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 600 0 0 {name=MI1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 630 0 0 {name=l363 lab=cb1}
C {lab_pin.sym} 4980 600 0 0 {name=l364 lab=code1}
C {lab_pin.sym} 5020 570 0 0 {name=l365 lab=vcc}
C {lab_pin.sym} 5020 600 0 0 {name=l366 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 800 0 0 {name=MI1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 770 0 0 {name=l367 lab=cb1}
C {lab_pin.sym} 4980 800 0 0 {name=l368 lab=code1}
C {lab_pin.sym} 5020 830 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 5020 800 0 0 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 600 0 0 {name=MI2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 630 0 0 {name=l371 lab=ct1}
C {lab_pin.sym} 5180 600 0 0 {name=l372 lab=cb1}
C {lab_pin.sym} 5220 570 0 0 {name=l373 lab=vcc}
C {lab_pin.sym} 5220 600 0 0 {name=l374 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 800 0 0 {name=MI2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 770 0 0 {name=l375 lab=ct1}
C {lab_pin.sym} 5180 800 0 0 {name=l376 lab=cb1}
C {lab_pin.sym} 5220 830 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 5220 800 0 0 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1000 0 0 {name=MSW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 970 0 0 {name=l379 lab=nd}
C {lab_pin.sym} 4980 1000 0 0 {name=l380 lab=ct1}
C {lab_pin.sym} 5020 1030 0 0 {name=l381 lab=d1}
C {lab_pin.sym} 5020 1000 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1000 0 0 {name=MDP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 970 0 0 {name=l383 lab=vcc}
C {lab_pin.sym} 5180 1000 0 0 {name=l384 lab=cb1}
C {lab_pin.sym} 5220 1030 0 0 {name=l385 lab=d1}
C {lab_pin.sym} 5220 1000 0 0 {name=l386 lab=vss}
T {bit 2 steering} 6000 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 600 0 0 {name=MI1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 630 0 0 {name=l387 lab=cb2}
C {lab_pin.sym} 5980 600 0 0 {name=l388 lab=code2}
C {lab_pin.sym} 6020 570 0 0 {name=l389 lab=vcc}
C {lab_pin.sym} 6020 600 0 0 {name=l390 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 800 0 0 {name=MI1N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 770 0 0 {name=l391 lab=cb2}
C {lab_pin.sym} 5980 800 0 0 {name=l392 lab=code2}
C {lab_pin.sym} 6020 830 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 6020 800 0 0 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 600 0 0 {name=MI2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 630 0 0 {name=l395 lab=ct2}
C {lab_pin.sym} 6180 600 0 0 {name=l396 lab=cb2}
C {lab_pin.sym} 6220 570 0 0 {name=l397 lab=vcc}
C {lab_pin.sym} 6220 600 0 0 {name=l398 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 800 0 0 {name=MI2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 770 0 0 {name=l399 lab=ct2}
C {lab_pin.sym} 6180 800 0 0 {name=l400 lab=cb2}
C {lab_pin.sym} 6220 830 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 6220 800 0 0 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1000 0 0 {name=MSW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 970 0 0 {name=l403 lab=nd}
C {lab_pin.sym} 5980 1000 0 0 {name=l404 lab=ct2}
C {lab_pin.sym} 6020 1030 0 0 {name=l405 lab=d2}
C {lab_pin.sym} 6020 1000 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1000 0 0 {name=MDP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 970 0 0 {name=l407 lab=vcc}
C {lab_pin.sym} 6180 1000 0 0 {name=l408 lab=cb2}
C {lab_pin.sym} 6220 1030 0 0 {name=l409 lab=d2}
C {lab_pin.sym} 6220 1000 0 0 {name=l410 lab=vss}
T {bit 3 steering} 7000 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 600 0 0 {name=MI1P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 630 0 0 {name=l411 lab=cb3}
C {lab_pin.sym} 6980 600 0 0 {name=l412 lab=code3}
C {lab_pin.sym} 7020 570 0 0 {name=l413 lab=vcc}
C {lab_pin.sym} 7020 600 0 0 {name=l414 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 800 0 0 {name=MI1N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 770 0 0 {name=l415 lab=cb3}
C {lab_pin.sym} 6980 800 0 0 {name=l416 lab=code3}
C {lab_pin.sym} 7020 830 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 7020 800 0 0 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 600 0 0 {name=MI2P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 630 0 0 {name=l419 lab=ct3}
C {lab_pin.sym} 7180 600 0 0 {name=l420 lab=cb3}
C {lab_pin.sym} 7220 570 0 0 {name=l421 lab=vcc}
C {lab_pin.sym} 7220 600 0 0 {name=l422 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 800 0 0 {name=MI2N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 770 0 0 {name=l423 lab=ct3}
C {lab_pin.sym} 7180 800 0 0 {name=l424 lab=cb3}
C {lab_pin.sym} 7220 830 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 7220 800 0 0 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1000 0 0 {name=MSW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 970 0 0 {name=l427 lab=nd}
C {lab_pin.sym} 6980 1000 0 0 {name=l428 lab=ct3}
C {lab_pin.sym} 7020 1030 0 0 {name=l429 lab=d3}
C {lab_pin.sym} 7020 1000 0 0 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1000 0 0 {name=MDP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 970 0 0 {name=l431 lab=vcc}
C {lab_pin.sym} 7180 1000 0 0 {name=l432 lab=cb3}
C {lab_pin.sym} 7220 1030 0 0 {name=l433 lab=d3}
C {lab_pin.sym} 7220 1000 0 0 {name=l434 lab=vss}
T {bit 4 steering} 8000 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 600 0 0 {name=MI1P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 630 0 0 {name=l435 lab=cb4}
C {lab_pin.sym} 7980 600 0 0 {name=l436 lab=code4}
C {lab_pin.sym} 8020 570 0 0 {name=l437 lab=vcc}
C {lab_pin.sym} 8020 600 0 0 {name=l438 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 800 0 0 {name=MI1N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 770 0 0 {name=l439 lab=cb4}
C {lab_pin.sym} 7980 800 0 0 {name=l440 lab=code4}
C {lab_pin.sym} 8020 830 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 8020 800 0 0 {name=l442 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 600 0 0 {name=MI2P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 630 0 0 {name=l443 lab=ct4}
C {lab_pin.sym} 8180 600 0 0 {name=l444 lab=cb4}
C {lab_pin.sym} 8220 570 0 0 {name=l445 lab=vcc}
C {lab_pin.sym} 8220 600 0 0 {name=l446 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 800 0 0 {name=MI2N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 770 0 0 {name=l447 lab=ct4}
C {lab_pin.sym} 8180 800 0 0 {name=l448 lab=cb4}
C {lab_pin.sym} 8220 830 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 8220 800 0 0 {name=l450 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1000 0 0 {name=MSW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 970 0 0 {name=l451 lab=nd}
C {lab_pin.sym} 7980 1000 0 0 {name=l452 lab=ct4}
C {lab_pin.sym} 8020 1030 0 0 {name=l453 lab=d4}
C {lab_pin.sym} 8020 1000 0 0 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 1000 0 0 {name=MDP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 970 0 0 {name=l455 lab=vcc}
C {lab_pin.sym} 8180 1000 0 0 {name=l456 lab=cb4}
C {lab_pin.sym} 8220 1030 0 0 {name=l457 lab=d4}
C {lab_pin.sym} 8220 1000 0 0 {name=l458 lab=vss}
T {output mirror, 1 to 4, sized for 0.13 v of vsd} 4000 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1400 0 0 {name=MPD l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1430 0 0 {name=l459 lab=nd}
C {lab_pin.sym} 3980 1400 0 0 {name=l460 lab=nd}
C {lab_pin.sym} 4020 1370 0 0 {name=l461 lab=vcc}
C {lab_pin.sym} 4020 1400 0 0 {name=l462 lab=vcc}
T {diode, 90 to 168 ua} 4040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1400 0 0 {name=MPO1 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1430 0 0 {name=l463 lab=ib_output}
C {lab_pin.sym} 4180 1400 0 0 {name=l464 lab=nd}
C {lab_pin.sym} 4220 1370 0 0 {name=l465 lab=vcc}
C {lab_pin.sym} 4220 1400 0 0 {name=l466 lab=vcc}
T {four copies of mpd} 4240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1400 0 0 {name=MPO2 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1430 0 0 {name=l467 lab=ib_output}
C {lab_pin.sym} 4380 1400 0 0 {name=l468 lab=nd}
C {lab_pin.sym} 4420 1370 0 0 {name=l469 lab=vcc}
C {lab_pin.sym} 4420 1400 0 0 {name=l470 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1400 0 0 {name=MPO3 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1430 0 0 {name=l471 lab=ib_output}
C {lab_pin.sym} 4580 1400 0 0 {name=l472 lab=nd}
C {lab_pin.sym} 4620 1370 0 0 {name=l473 lab=vcc}
C {lab_pin.sym} 4620 1400 0 0 {name=l474 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1400 0 0 {name=MPO4 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1430 0 0 {name=l475 lab=ib_output}
C {lab_pin.sym} 4780 1400 0 0 {name=l476 lab=nd}
C {lab_pin.sym} 4820 1370 0 0 {name=l477 lab=vcc}
C {lab_pin.sym} 4820 1400 0 0 {name=l478 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 5200 1400 0 0 {name=CBY model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 1370 0 0 {name=l479 lab=vcc}
C {lab_pin.sym} 5200 1430 0 0 {name=l480 lab=nd}
T {4 pf, holds nd against the drain kick of mpo} 5240 1440 0 0 0.2 0.2 {}
T {ib_driver, 25 x mpa} 4000 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1800 0 0 {name=MPR1 l=0.5u w=53u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1830 0 0 {name=l481 lab=ib_driver}
C {lab_pin.sym} 3980 1800 0 0 {name=l482 lab=na}
C {lab_pin.sym} 4020 1770 0 0 {name=l483 lab=vcc}
C {lab_pin.sym} 4020 1800 0 0 {name=l484 lab=vcc}
T {five units of mpa each} 4040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1800 0 0 {name=MPR2 l=0.5u w=53u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1830 0 0 {name=l485 lab=ib_driver}
C {lab_pin.sym} 4180 1800 0 0 {name=l486 lab=na}
C {lab_pin.sym} 4220 1770 0 0 {name=l487 lab=vcc}
C {lab_pin.sym} 4220 1800 0 0 {name=l488 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1800 0 0 {name=MPR3 l=0.5u w=53u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1830 0 0 {name=l489 lab=ib_driver}
C {lab_pin.sym} 4380 1800 0 0 {name=l490 lab=na}
C {lab_pin.sym} 4420 1770 0 0 {name=l491 lab=vcc}
C {lab_pin.sym} 4420 1800 0 0 {name=l492 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1800 0 0 {name=MPR4 l=0.5u w=53u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1830 0 0 {name=l493 lab=ib_driver}
C {lab_pin.sym} 4580 1800 0 0 {name=l494 lab=na}
C {lab_pin.sym} 4620 1770 0 0 {name=l495 lab=vcc}
C {lab_pin.sym} 4620 1800 0 0 {name=l496 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1800 0 0 {name=MPR5 l=0.5u w=53u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1830 0 0 {name=l497 lab=ib_driver}
C {lab_pin.sym} 4780 1800 0 0 {name=l498 lab=na}
C {lab_pin.sym} 4820 1770 0 0 {name=l499 lab=vcc}
C {lab_pin.sym} 4820 1800 0 0 {name=l500 lab=vcc}
