v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -340 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -320 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ep1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8 of nx=2 a side, 0.5 ma each at 8 ma} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=REP1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l5 lab=ep1}
C {lab_pin.sym} 100 130 0 0 {name=l6 lab=vss}
T {100 ohm, 50 mv at 0.5 ma} 130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CEP1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l7 lab=ep1}
C {lab_pin.sym} 200 130 0 0 {name=l8 lab=vss}
T {bypass, a few ohm at 60 ghz} 230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=ep2}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=REP2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l13 lab=ep2}
C {lab_pin.sym} 400 130 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=CEP2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l15 lab=ep2}
C {lab_pin.sym} 500 130 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=in_p}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=ep3}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=REP3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l21 lab=ep3}
C {lab_pin.sym} 700 130 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CEP3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l23 lab=ep3}
C {lab_pin.sym} 800 130 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=in_p}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=ep4}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=REP4 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l29 lab=ep4}
C {lab_pin.sym} 1000 130 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=CEP4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l31 lab=ep4}
C {lab_pin.sym} 1100 130 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QP5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=out_p}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=in_p}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=ep5}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=REP5 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l37 lab=ep5}
C {lab_pin.sym} 1300 130 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CEP5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l39 lab=ep5}
C {lab_pin.sym} 1400 130 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QP6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=out_p}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=in_p}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=ep6}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=REP6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l45 lab=ep6}
C {lab_pin.sym} 1600 130 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=CEP6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l47 lab=ep6}
C {lab_pin.sym} 1700 130 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QP7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=out_p}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=in_p}
C {lab_pin.sym} 1820 30 0 0 {name=l51 lab=ep7}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=REP7 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l53 lab=ep7}
C {lab_pin.sym} 1900 130 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=CEP7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 0 {name=l55 lab=ep7}
C {lab_pin.sym} 2000 130 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QP8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 -30 0 0 {name=l57 lab=out_p}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=in_p}
C {lab_pin.sym} 2120 30 0 0 {name=l59 lab=ep8}
C {lab_pin.sym} 2120 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=REP8 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 70 0 0 {name=l61 lab=ep8}
C {lab_pin.sym} 2200 130 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 100 0 0 {name=CEP8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=l63 lab=ep8}
C {lab_pin.sym} 2300 130 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=out_n}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=in_n}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=en1}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {8 of nx=2 a side, 0.5 ma each at 8 ma} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=REN1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 0 {name=l69 lab=en1}
C {lab_pin.sym} 100 530 0 0 {name=l70 lab=vss}
T {100 ohm, 50 mv at 0.5 ma} 130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CEN1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l71 lab=en1}
C {lab_pin.sym} 200 530 0 0 {name=l72 lab=vss}
T {bypass, a few ohm at 60 ghz} 230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 370 0 0 {name=l73 lab=out_n}
C {lab_pin.sym} 280 400 0 0 {name=l74 lab=in_n}
C {lab_pin.sym} 320 430 0 0 {name=l75 lab=en2}
C {lab_pin.sym} 320 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=REN2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l77 lab=en2}
C {lab_pin.sym} 400 530 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CEN2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l79 lab=en2}
C {lab_pin.sym} 500 530 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 370 0 0 {name=l81 lab=out_n}
C {lab_pin.sym} 580 400 0 0 {name=l82 lab=in_n}
C {lab_pin.sym} 620 430 0 0 {name=l83 lab=en3}
C {lab_pin.sym} 620 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=REN3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 0 {name=l85 lab=en3}
C {lab_pin.sym} 700 530 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CEN3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l87 lab=en3}
C {lab_pin.sym} 800 530 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 370 0 0 {name=l89 lab=out_n}
C {lab_pin.sym} 880 400 0 0 {name=l90 lab=in_n}
C {lab_pin.sym} 920 430 0 0 {name=l91 lab=en4}
C {lab_pin.sym} 920 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=REN4 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l93 lab=en4}
C {lab_pin.sym} 1000 530 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=CEN4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l95 lab=en4}
C {lab_pin.sym} 1100 530 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QN5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 370 0 0 {name=l97 lab=out_n}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=in_n}
C {lab_pin.sym} 1220 430 0 0 {name=l99 lab=en5}
C {lab_pin.sym} 1220 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=REN5 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l101 lab=en5}
C {lab_pin.sym} 1300 530 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CEN5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l103 lab=en5}
C {lab_pin.sym} 1400 530 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QN6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 370 0 0 {name=l105 lab=out_n}
C {lab_pin.sym} 1480 400 0 0 {name=l106 lab=in_n}
C {lab_pin.sym} 1520 430 0 0 {name=l107 lab=en6}
C {lab_pin.sym} 1520 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=REN6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l109 lab=en6}
C {lab_pin.sym} 1600 530 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=CEN6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l111 lab=en6}
C {lab_pin.sym} 1700 530 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QN7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 370 0 0 {name=l113 lab=out_n}
C {lab_pin.sym} 1780 400 0 0 {name=l114 lab=in_n}
C {lab_pin.sym} 1820 430 0 0 {name=l115 lab=en7}
C {lab_pin.sym} 1820 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 500 0 0 {name=REN7 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l117 lab=en7}
C {lab_pin.sym} 1900 530 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 500 0 0 {name=CEN7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l119 lab=en7}
C {lab_pin.sym} 2000 530 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=QN8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 370 0 0 {name=l121 lab=out_n}
C {lab_pin.sym} 2080 400 0 0 {name=l122 lab=in_n}
C {lab_pin.sym} 2120 430 0 0 {name=l123 lab=en8}
C {lab_pin.sym} 2120 400 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 500 0 0 {name=REN8 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 470 0 0 {name=l125 lab=en8}
C {lab_pin.sym} 2200 530 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 500 0 0 {name=CEN8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 470 0 0 {name=l127 lab=en8}
C {lab_pin.sym} 2300 530 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CNP model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l129 lab=in_p}
C {lab_pin.sym} 0 930 0 0 {name=l130 lab=out_n}
T {cancels cbc of the n array, middle of the stable window} 30 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CNN model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l131 lab=in_n}
C {lab_pin.sym} 200 930 0 0 {name=l132 lab=out_p}
T {cancels cbc of the p array, middle of the stable window} 230 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l133 lab=out_p}
C {lab_pin.sym} 400 930 0 0 {name=l134 lab=vss}
T {collector wiring to the balun} 430 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l135 lab=out_n}
C {lab_pin.sym} 600 930 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CWIP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l137 lab=in_p}
C {lab_pin.sym} 800 930 0 0 {name=l138 lab=vss}
T {base wiring from the interstage} 830 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CWIN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l139 lab=in_n}
C {lab_pin.sym} 1000 930 0 0 {name=l140 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RSH w=2e-6 l=0.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l141 lab=in_p}
C {lab_pin.sym} 1200 930 0 0 {name=l142 lab=in_n}
T {160 ohm across the bases, damps the interstage} 1230 850 0 0 0.2 0.2 {}
