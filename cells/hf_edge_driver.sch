v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=w}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -220 0 0 {name=p3 lab=e}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pd inverter} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {pd inverter} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=w}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {first stage} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=w}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {first stage, NMOS stronger than the PMOS: at the slow corner a ring output rises fast to about 0.6 V and then creeps, and a higher trip point or a series stack here added up to 120 ps to the start of the window there. Small, because w also feeds the next ring stage: at 2.5u/4u one mismatch sample at slow lost the divide-by-3 ring's token} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {second stage; its PMOS is half the usual ratio, which keeps the load on the small first stage down and delays the opening of each window: the gap between phases came out 15 ps at tt and 35 ps at slow, against -22 and -29 ps with a 12u PMOS} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=b}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=a}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {second stage} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP3 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=b}
C {lab_pin.sym} 280 290 0 0 {name=l27 lab=e}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {last stage: e rising is the sampling edge of both phases of the pair, through the fall NMOS of their last stages, 2 x 2 x 8u of gate} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN3 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=e}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=b}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=nf}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {last stage: e falling opens the window through the series PMOS. Weak on purpose, so that the window opens late; with the second stage it sets the gap between adjacent phases} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MNF l=0.13u w=13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=nf}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vss}
T {power-down footer: static while running, and in power-down it stacks MN3's leakage} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 1060 290 0 0 {name=l39 lab=e}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vdd}
T {holds e high in power-down, so every phase is low} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CWA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=a}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=vss}
T {first to second stage route} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 260 520 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l43 lab=b}
C {lab_pin.sym} 260 550 0 0 {name=l44 lab=vss}
T {second to third stage route} 240 565 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1040 0 0 0.15 0.15 {}
T {e is the complement of w through three inverters. It is shared by the last stages of phase p and phase p+3, so every delay in this cell is common to the pair and cancels in the image at 14 f_LO + IF.} -400 1070 0 0 0.15 0.15 {}
