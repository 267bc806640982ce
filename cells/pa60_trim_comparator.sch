v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vb_out}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=trim_ref}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=trim_en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=trim_high}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=trim_ref}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=replica_base}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=replica_e1}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 260 290 0 0 {name=RR1 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 260 0 0 {name=l5 lab=replica_e1}
C {lab_pin.sym} 260 320 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 200 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 170 0 0 {name=l7 lab=trim_ref}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=replica_base}
C {lab_pin.sym} 380 230 0 0 {name=l9 lab=replica_e2}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 420 290 0 0 {name=RR2 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 260 0 0 {name=l11 lab=replica_e2}
C {lab_pin.sym} 420 320 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 170 0 0 {name=l13 lab=trim_ref}
C {lab_pin.sym} 500 200 0 0 {name=l14 lab=replica_base}
C {lab_pin.sym} 540 230 0 0 {name=l15 lab=replica_e3}
C {lab_pin.sym} 540 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 580 290 0 0 {name=RR3 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 260 0 0 {name=l17 lab=replica_e3}
C {lab_pin.sym} 580 320 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 200 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 170 0 0 {name=l19 lab=trim_ref}
C {lab_pin.sym} 660 200 0 0 {name=l20 lab=replica_base}
C {lab_pin.sym} 700 230 0 0 {name=l21 lab=replica_e4}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 740 290 0 0 {name=RR4 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 260 0 0 {name=l23 lab=replica_e4}
C {lab_pin.sym} 740 320 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 170 0 0 {name=l25 lab=trim_ref}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=replica_base}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=replica_e5}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 900 290 0 0 {name=RR5 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 260 0 0 {name=l29 lab=replica_e5}
C {lab_pin.sym} 900 320 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l31 lab=trim_ref}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=replica_base}
C {lab_pin.sym} 1020 230 0 0 {name=l33 lab=replica_e6}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 290 0 0 {name=RR6 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 260 0 0 {name=l35 lab=replica_e6}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 200 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=trim_ref}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=replica_base}
C {lab_pin.sym} 1180 230 0 0 {name=l39 lab=replica_e7}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 290 0 0 {name=RR7 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 260 0 0 {name=l41 lab=replica_e7}
C {lab_pin.sym} 1220 320 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 200 0 0 {name=QR8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 170 0 0 {name=l43 lab=trim_ref}
C {lab_pin.sym} 1300 200 0 0 {name=l44 lab=replica_base}
C {lab_pin.sym} 1340 230 0 0 {name=l45 lab=replica_e8}
C {lab_pin.sym} 1340 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 1380 290 0 0 {name=RR8 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 260 0 0 {name=l47 lab=replica_e8}
C {lab_pin.sym} 1380 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QR9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=trim_ref}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=replica_base}
C {lab_pin.sym} 220 530 0 0 {name=l51 lab=replica_e9}
C {lab_pin.sym} 220 500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 260 590 0 0 {name=RR9 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 560 0 0 {name=l53 lab=replica_e9}
C {lab_pin.sym} 260 620 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 500 0 0 {name=QR10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 470 0 0 {name=l55 lab=trim_ref}
C {lab_pin.sym} 340 500 0 0 {name=l56 lab=replica_base}
C {lab_pin.sym} 380 530 0 0 {name=l57 lab=replica_e10}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 420 590 0 0 {name=RR10 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 560 0 0 {name=l59 lab=replica_e10}
C {lab_pin.sym} 420 620 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 500 0 0 {name=QR11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 470 0 0 {name=l61 lab=trim_ref}
C {lab_pin.sym} 500 500 0 0 {name=l62 lab=replica_base}
C {lab_pin.sym} 540 530 0 0 {name=l63 lab=replica_e11}
C {lab_pin.sym} 540 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 580 590 0 0 {name=RR11 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 560 0 0 {name=l65 lab=replica_e11}
C {lab_pin.sym} 580 620 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 500 0 0 {name=QR12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 470 0 0 {name=l67 lab=trim_ref}
C {lab_pin.sym} 660 500 0 0 {name=l68 lab=replica_base}
C {lab_pin.sym} 700 530 0 0 {name=l69 lab=replica_e12}
C {lab_pin.sym} 700 500 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 740 590 0 0 {name=RR12 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 560 0 0 {name=l71 lab=replica_e12}
C {lab_pin.sym} 740 620 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 500 0 0 {name=QR13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 470 0 0 {name=l73 lab=trim_ref}
C {lab_pin.sym} 820 500 0 0 {name=l74 lab=replica_base}
C {lab_pin.sym} 860 530 0 0 {name=l75 lab=replica_e13}
C {lab_pin.sym} 860 500 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 900 590 0 0 {name=RR13 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 560 0 0 {name=l77 lab=replica_e13}
C {lab_pin.sym} 900 620 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 500 0 0 {name=QR14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 470 0 0 {name=l79 lab=trim_ref}
C {lab_pin.sym} 980 500 0 0 {name=l80 lab=replica_base}
C {lab_pin.sym} 1020 530 0 0 {name=l81 lab=replica_e14}
C {lab_pin.sym} 1020 500 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 590 0 0 {name=RR14 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 560 0 0 {name=l83 lab=replica_e14}
C {lab_pin.sym} 1060 620 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 500 0 0 {name=QR15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 470 0 0 {name=l85 lab=trim_ref}
C {lab_pin.sym} 1140 500 0 0 {name=l86 lab=replica_base}
C {lab_pin.sym} 1180 530 0 0 {name=l87 lab=replica_e15}
C {lab_pin.sym} 1180 500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 590 0 0 {name=RR15 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 560 0 0 {name=l89 lab=replica_e15}
C {lab_pin.sym} 1220 620 0 0 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 500 0 0 {name=QR16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 470 0 0 {name=l91 lab=trim_ref}
C {lab_pin.sym} 1300 500 0 0 {name=l92 lab=replica_base}
C {lab_pin.sym} 1340 530 0 0 {name=l93 lab=replica_e16}
C {lab_pin.sym} 1340 500 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 1380 590 0 0 {name=RR16 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 560 0 0 {name=l95 lab=replica_e16}
C {lab_pin.sym} 1380 620 0 0 {name=l96 lab=vss}
T {replica: 16 x nx=1, 200 ohm ballast each, half the output arrays' area} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPASS l=0.13e-6 w=200e-6 ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l97 lab=replica_base}
C {lab_pin.sym} 1580 200 0 0 {name=l98 lab=enable_n}
C {lab_pin.sym} 1620 170 0 0 {name=l99 lab=vb_out}
C {lab_pin.sym} 1620 200 0 0 {name=l100 lab=vcc}
T {under 0.2 mv drop at the replica's base current} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MOFF l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l101 lab=replica_base}
C {lab_pin.sym} 1580 400 0 0 {name=l102 lab=enable_n}
C {lab_pin.sym} 1620 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l104 lab=vss}
T {holds the replica off} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=RSENSE w=8e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1900 230 0 0 {name=l106 lab=trim_ref}
T {100 ohm, 8 mv a code step; wide for 1.3 ma} 1940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 500 0 0 {name=RMATCH w=8e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 1900 530 0 0 {name=l108 lab=reference}
T {same drop for the reference side, so the input bias current cancels} 1940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MENP l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l109 lab=enable_n}
C {lab_pin.sym} 2180 200 0 0 {name=l110 lab=trim_en}
C {lab_pin.sym} 2220 170 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 2220 200 0 0 {name=l112 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MENN l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l113 lab=enable_n}
C {lab_pin.sym} 2180 400 0 0 {name=l114 lab=trim_en}
C {lab_pin.sym} 2220 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l116 lab=vss}
T {enable inverter} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MTAIL l=20e-6 w=12e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l117 lab=bias_p}
C {lab_pin.sym} 2480 400 0 0 {name=l118 lab=trim_en}
C {lab_pin.sym} 2520 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2520 400 0 0 {name=l120 lab=vss}
T {about 60 ua, on only with trim_en} 2540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MBIAS l=3e-6 w=80e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 230 0 0 {name=l121 lab=bias_p}
C {lab_pin.sym} 2480 200 0 0 {name=l122 lab=bias_p}
C {lab_pin.sym} 2520 170 0 0 {name=l123 lab=vcc}
C {lab_pin.sym} 2520 200 0 0 {name=l124 lab=vcc}
T {as the input pair} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MBOFF l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l125 lab=bias_p}
C {lab_pin.sym} 2780 200 0 0 {name=l126 lab=trim_en}
C {lab_pin.sym} 2820 170 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 2820 200 0 0 {name=l128 lab=vcc}
T {pulls the bias off} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=MIN l=3e-6 w=80e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 230 0 0 {name=l129 lab=first}
C {lab_pin.sym} 3080 200 0 0 {name=l130 lab=bias_p}
C {lab_pin.sym} 3120 170 0 0 {name=l131 lab=trim_ref}
C {lab_pin.sym} 3120 200 0 0 {name=l132 lab=vcc}
T {240 um2 for offset, wide for gm; source senses the replica collector} 3140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MREF l=3e-6 w=80e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 0 {name=l133 lab=cascode}
C {lab_pin.sym} 3380 200 0 0 {name=l134 lab=bias_p}
C {lab_pin.sym} 3420 170 0 0 {name=l135 lab=reference}
C {lab_pin.sym} 3420 200 0 0 {name=l136 lab=vcc}
T {240 um2, as the input} 3440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=MCASO l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 470 0 0 {name=l137 lab=first}
C {lab_pin.sym} 3080 500 0 0 {name=l138 lab=cascode}
C {lab_pin.sym} 3120 530 0 0 {name=l139 lab=mirror_out}
C {lab_pin.sym} 3120 500 0 0 {name=l140 lab=vss}
T {cascode for gain, wide for headroom} 3140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 500 0 0 {name=MCASI l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 470 0 0 {name=l141 lab=cascode}
C {lab_pin.sym} 3380 500 0 0 {name=l142 lab=cascode}
C {lab_pin.sym} 3420 530 0 0 {name=l143 lab=mirror}
C {lab_pin.sym} 3420 500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 800 0 0 {name=MMIRO l=5e-6 w=48e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l145 lab=mirror_out}
C {lab_pin.sym} 3080 800 0 0 {name=l146 lab=mirror}
C {lab_pin.sym} 3120 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3120 800 0 0 {name=l148 lab=vss}
T {240 um2 mirror, wide for headroom} 3140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 800 0 0 {name=MMIRI l=5e-6 w=48e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l149 lab=mirror}
C {lab_pin.sym} 3380 800 0 0 {name=l150 lab=mirror}
C {lab_pin.sym} 3420 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3420 800 0 0 {name=l152 lab=vss}
T {240 um2 mirror} 3440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=MFOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -70 0 0 {name=l153 lab=first}
C {lab_pin.sym} 3080 -100 0 0 {name=l154 lab=trim_en}
C {lab_pin.sym} 3120 -130 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 3120 -100 0 0 {name=l156 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 200 0 0 {name=MGAIN l=1e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 230 0 0 {name=l157 lab=second}
C {lab_pin.sym} 3680 200 0 0 {name=l158 lab=first}
C {lab_pin.sym} 3720 170 0 0 {name=l159 lab=vcc}
C {lab_pin.sym} 3720 200 0 0 {name=l160 lab=vcc}
T {small gate on the first stage} 3740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 500 0 0 {name=MLOAD l=2.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 0 {name=l161 lab=second}
C {lab_pin.sym} 3680 500 0 0 {name=l162 lab=mirror}
C {lab_pin.sym} 3720 530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3720 500 0 0 {name=l164 lab=vss}
T {a 24th of the mirror current} 3740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 800 0 0 {name=MSOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 770 0 0 {name=l165 lab=second}
C {lab_pin.sym} 3680 800 0 0 {name=l166 lab=enable_n}
C {lab_pin.sym} 3720 830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3720 800 0 0 {name=l168 lab=vss}
T {low output when off} 3740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=MINV1P l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 0 {name=l169 lab=second_n}
C {lab_pin.sym} 3980 200 0 0 {name=l170 lab=second}
C {lab_pin.sym} 4020 170 0 0 {name=l171 lab=vcc}
C {lab_pin.sym} 4020 200 0 0 {name=l172 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=MINV1N l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 0 {name=l173 lab=second_n}
C {lab_pin.sym} 3980 500 0 0 {name=l174 lab=second}
C {lab_pin.sym} 4020 530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 4020 500 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 200 0 0 {name=MINV2P l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 230 0 0 {name=l177 lab=trim_high}
C {lab_pin.sym} 4280 200 0 0 {name=l178 lab=second_n}
C {lab_pin.sym} 4320 170 0 0 {name=l179 lab=vcc}
C {lab_pin.sym} 4320 200 0 0 {name=l180 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 500 0 0 {name=MINV2N l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 470 0 0 {name=l181 lab=trim_high}
C {lab_pin.sym} 4280 500 0 0 {name=l182 lab=second_n}
C {lab_pin.sym} 4320 530 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4320 500 0 0 {name=l184 lab=vss}
T {drives the pin} 4340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 970 0 0 {name=l185 lab=vcc}
C {lab_pin.sym} 180 1000 0 0 {name=l186 lab=sample_base}
C {lab_pin.sym} 220 1030 0 0 {name=l187 lab=sample_e}
C {lab_pin.sym} 220 1000 0 0 {name=l188 lab=vss}
T {one replica instance, same density and vce} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1090 0 0 {name=RS w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1060 0 0 {name=l189 lab=sample_e}
C {lab_pin.sym} 260 1120 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MSB l=2e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 0 {name=l191 lab=sample_base}
C {lab_pin.sym} 480 1000 0 0 {name=l192 lab=sample_gate}
C {lab_pin.sym} 520 970 0 0 {name=l193 lab=vcc}
C {lab_pin.sym} 520 1000 0 0 {name=l194 lab=vcc}
T {supplies the base current} 540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MSC l=2e-6 w=2e-6 ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l195 lab=sample_copy}
C {lab_pin.sym} 780 1000 0 0 {name=l196 lab=sample_gate}
C {lab_pin.sym} 820 970 0 0 {name=l197 lab=vcc}
C {lab_pin.sym} 820 1000 0 0 {name=l198 lab=vcc}
T {16 x, the replica's count} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=CSC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l199 lab=vcc}
C {lab_pin.sym} 1100 1030 0 0 {name=l200 lab=sample_gate}
T {1 pf dominant pole of the loop} 1140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MAMPA l=4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l201 lab=amp_a}
C {lab_pin.sym} 1380 1300 0 0 {name=l202 lab=sample_base}
C {lab_pin.sym} 1420 1330 0 0 {name=l203 lab=amp_tail}
C {lab_pin.sym} 1420 1300 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MAMPB l=4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 0 {name=l205 lab=sample_gate}
C {lab_pin.sym} 1680 1300 0 0 {name=l206 lab=vb_out}
C {lab_pin.sym} 1720 1330 0 0 {name=l207 lab=amp_tail}
C {lab_pin.sym} 1720 1300 0 0 {name=l208 lab=vss}
T {holds the sampler base at vb_out} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MAMPLA l=2e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l209 lab=amp_a}
C {lab_pin.sym} 1380 1000 0 0 {name=l210 lab=amp_a}
C {lab_pin.sym} 1420 970 0 0 {name=l211 lab=vcc}
C {lab_pin.sym} 1420 1000 0 0 {name=l212 lab=vcc}
T {near the base-current source's vsg, so the amplifier balances there} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MAMPLB l=2e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 0 {name=l213 lab=sample_gate}
C {lab_pin.sym} 1680 1000 0 0 {name=l214 lab=amp_a}
C {lab_pin.sym} 1720 970 0 0 {name=l215 lab=vcc}
C {lab_pin.sym} 1720 1000 0 0 {name=l216 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1600 0 0 {name=MAMPT l=8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1570 0 0 {name=l217 lab=amp_tail}
C {lab_pin.sym} 1530 1600 0 0 {name=l218 lab=vb_out}
C {lab_pin.sym} 1570 1630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1570 1600 0 0 {name=l220 lab=vss}
T {about 1 ua from vb_out} 1590 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MCPI l=8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l221 lab=sample_copy}
C {lab_pin.sym} 1980 1300 0 0 {name=l222 lab=sample_copy}
C {lab_pin.sym} 2020 1330 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1300 0 0 {name=MCPO l=8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 0 {name=l225 lab=sample_sink}
C {lab_pin.sym} 2280 1300 0 0 {name=l226 lab=sample_copy}
C {lab_pin.sym} 2320 1330 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2320 1300 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MCPS l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l229 lab=vb_out}
C {lab_pin.sym} 2280 1000 0 0 {name=l230 lab=enable_n}
C {lab_pin.sym} 2320 1030 0 0 {name=l231 lab=sample_sink}
C {lab_pin.sym} 2320 1000 0 0 {name=l232 lab=vss}
T {sinks the copy from vb_out in mission mode} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1000 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 970 0 0 {name=l233 lab=vb_out}
C {lab_pin.sym} 2600 1030 0 0 {name=l234 lab=vss}
T {vb_out wire} 2640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 970 0 0 {name=l235 lab=trim_ref}
C {lab_pin.sym} 2800 1030 0 0 {name=l236 lab=vss}
T {replica collector wire} 2840 1040 0 0 0.2 0.2 {}
