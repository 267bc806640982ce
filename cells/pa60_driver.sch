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
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vb_driver}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=ib_driver}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {5 ma a side at 0.25 ma per emitter, 40x the reference} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=in_p}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {5 ma a side at 0.25 ma per emitter, 40x the reference} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=out_n}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=ib_driver}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=ib_driver}
C {lab_pin.sym} 20 730 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l36 lab=vss}
T {1/40 of the arrays, fed by ib_driver} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RFEED w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l37 lab=ib_driver}
C {lab_pin.sym} 200 730 0 0 {name=l38 lab=vb_driver}
T {bias feed to the balun centre tap, drops little base current} 230 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CNP model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l39 lab=in_p}
C {lab_pin.sym} 400 730 0 0 {name=l40 lab=out_n}
T {31 ff, cancels cbc of the n array and its wiring} 430 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CNN model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l41 lab=in_n}
C {lab_pin.sym} 600 730 0 0 {name=l42 lab=out_p}
T {31 ff, cancels cbc of the p array and its wiring} 630 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWOP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l43 lab=out_p}
C {lab_pin.sym} 0 1030 0 0 {name=l44 lab=vss}
T {collector wiring to the interstage} 30 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CWON model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l45 lab=out_n}
C {lab_pin.sym} 200 1030 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CWIP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l47 lab=in_p}
C {lab_pin.sym} 400 1030 0 0 {name=l48 lab=vss}
T {base wiring from the balun} 430 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l49 lab=in_n}
C {lab_pin.sym} 600 1030 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=RSH w=2e-6 l=0.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 0 {name=l51 lab=in_p}
C {lab_pin.sym} 800 730 0 0 {name=l52 lab=in_n}
T {160 ohm across the bases, sets the input q and about 24 db of gain} 830 650 0 0 0.2 0.2 {}
