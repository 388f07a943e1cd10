v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=sw}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=e1}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=e2}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=e3}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=s2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=s3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=sb1}
C {ipin.sym} -400 20 0 0 {name=p9 lab=sb2}
C {ipin.sym} -400 60 0 0 {name=p10 lab=sb3}
C {iopin.sym} -400 100 0 0 {name=p11 lab=bb1}
C {iopin.sym} -400 140 0 0 {name=p12 lab=bb2}
C {iopin.sym} -400 180 0 0 {name=p13 lab=bb3}
C {iopin.sym} -400 220 0 0 {name=p14 lab=bb4}
C {iopin.sym} -400 260 0 0 {name=p15 lab=bb5}
C {iopin.sym} -400 300 0 0 {name=p16 lab=bb6}
C {iopin.sym} -400 340 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 380 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sw}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bb1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {16 um, L min: R_on near 35 ohm, so the path RC stays well under the on-time and the cap tracks the RF} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=bb1}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
T {four 0.1 pF units make the 0.4 pF path capacitor, so the array can be drawn in common centroid; with the 0.2 pF of transconductor gate the path sees about 0.6 pF} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=bb1}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=bb1}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C1d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 lab=bb1}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNE1a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=ph1}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=e1}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l16 lab=vss}
T {fall NMOS: e rising ends the window, the sampling edge. It is the only device on that edge that phase 1 does not share with phase 4, so it is drawn as two halves, each an instance of its own, because the kit gives every instance its own length and width offset} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MNE1b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l17 lab=ph1}
C {lab_pin.sym} 240 260 0 0 {name=l18 lab=e1}
C {lab_pin.sym} 280 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l20 lab=vss}
T {second half} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNS1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l21 lab=ph1}
C {lab_pin.sym} 500 260 0 0 {name=l22 lab=sb1}
C {lab_pin.sym} 540 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l24 lab=vss}
T {steering NMOS: holds ph low through the other window of the pair} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MNS1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l25 lab=ph1}
C {lab_pin.sym} 760 260 0 0 {name=l26 lab=sb1}
C {lab_pin.sym} 800 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPE1a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l30 lab=e1}
C {lab_pin.sym} 1060 290 0 0 {name=l31 lab=x1a}
C {lab_pin.sym} 1060 260 0 0 {name=l32 lab=vdd}
T {series PMOS on e, at vdd: e falling opens the window. Sized with MPS for a flat top at the slow corner} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPS1a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=x1a}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=sb1}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=ph1}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vdd}
T {series PMOS on the steering input, next to ph. With MPE next to ph instead, x kept its charge from the other window and dumped it onto ph when e fell, and the phase rose to 0.38 V in the window of its pair partner at the slow corner} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MPE1b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l38 lab=e1}
C {lab_pin.sym} 280 550 0 0 {name=l39 lab=x1b}
C {lab_pin.sym} 280 520 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MPS1b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l41 lab=x1b}
C {lab_pin.sym} 500 520 0 0 {name=l42 lab=sb1}
C {lab_pin.sym} 540 550 0 0 {name=l43 lab=ph1}
C {lab_pin.sym} 540 520 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l45 lab=sw}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=ph2}
C {lab_pin.sym} 20 810 0 0 {name=l47 lab=bb2}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=vss}
T {matched to MS1} -20 825 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 780 0 0 {name=C2a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l49 lab=bb2}
C {lab_pin.sym} 260 810 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=C2b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l51 lab=bb2}
C {lab_pin.sym} 520 810 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 780 0 0 {name=C2c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l53 lab=bb2}
C {lab_pin.sym} 780 810 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C2d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l55 lab=bb2}
C {lab_pin.sym} 1040 810 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNE2a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l57 lab=ph2}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=e2}
C {lab_pin.sym} 20 1070 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l60 lab=vss}
T {matched to phase 1} -20 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=MNE2b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l61 lab=ph2}
C {lab_pin.sym} 240 1040 0 0 {name=l62 lab=e2}
C {lab_pin.sym} 280 1070 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l64 lab=vss}
T {second half} 240 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MNS2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l65 lab=ph2}
C {lab_pin.sym} 500 1040 0 0 {name=l66 lab=sb2}
C {lab_pin.sym} 540 1070 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=MNS2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l69 lab=ph2}
C {lab_pin.sym} 760 1040 0 0 {name=l70 lab=sb2}
C {lab_pin.sym} 800 1070 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 800 1040 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=MPE2a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l74 lab=e2}
C {lab_pin.sym} 1060 1070 0 0 {name=l75 lab=x2a}
C {lab_pin.sym} 1060 1040 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPS2a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l77 lab=x2a}
C {lab_pin.sym} -20 1300 0 0 {name=l78 lab=sb2}
C {lab_pin.sym} 20 1330 0 0 {name=l79 lab=ph2}
C {lab_pin.sym} 20 1300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MPE2b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 240 1300 0 0 {name=l82 lab=e2}
C {lab_pin.sym} 280 1330 0 0 {name=l83 lab=x2b}
C {lab_pin.sym} 280 1300 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 0 {name=MPS2b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l85 lab=x2b}
C {lab_pin.sym} 500 1300 0 0 {name=l86 lab=sb2}
C {lab_pin.sym} 540 1330 0 0 {name=l87 lab=ph2}
C {lab_pin.sym} 540 1300 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MS3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l89 lab=sw}
C {lab_pin.sym} -20 1560 0 0 {name=l90 lab=ph3}
C {lab_pin.sym} 20 1590 0 0 {name=l91 lab=bb3}
C {lab_pin.sym} 20 1560 0 0 {name=l92 lab=vss}
T {matched to MS1} -20 1605 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 1560 0 0 {name=C3a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1530 0 0 {name=l93 lab=bb3}
C {lab_pin.sym} 260 1590 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1560 0 0 {name=C3b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l95 lab=bb3}
C {lab_pin.sym} 520 1590 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1560 0 0 {name=C3c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1530 0 0 {name=l97 lab=bb3}
C {lab_pin.sym} 780 1590 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1560 0 0 {name=C3d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 0 {name=l99 lab=bb3}
C {lab_pin.sym} 1040 1590 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNE3a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l101 lab=ph3}
C {lab_pin.sym} -20 1820 0 0 {name=l102 lab=e3}
C {lab_pin.sym} 20 1850 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l104 lab=vss}
T {matched to phase 1} -20 1865 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1820 0 0 {name=MNE3b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1790 0 0 {name=l105 lab=ph3}
C {lab_pin.sym} 240 1820 0 0 {name=l106 lab=e3}
C {lab_pin.sym} 280 1850 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 280 1820 0 0 {name=l108 lab=vss}
T {second half} 240 1865 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=MNS3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l109 lab=ph3}
C {lab_pin.sym} 500 1820 0 0 {name=l110 lab=sb3}
C {lab_pin.sym} 540 1850 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 540 1820 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1820 0 0 {name=MNS3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1790 0 0 {name=l113 lab=ph3}
C {lab_pin.sym} 760 1820 0 0 {name=l114 lab=sb3}
C {lab_pin.sym} 800 1850 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 800 1820 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=MPE3a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 1820 0 0 {name=l118 lab=e3}
C {lab_pin.sym} 1060 1850 0 0 {name=l119 lab=x3a}
C {lab_pin.sym} 1060 1820 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPS3a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l121 lab=x3a}
C {lab_pin.sym} -20 2080 0 0 {name=l122 lab=sb3}
C {lab_pin.sym} 20 2110 0 0 {name=l123 lab=ph3}
C {lab_pin.sym} 20 2080 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2080 0 0 {name=MPE3b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 240 2080 0 0 {name=l126 lab=e3}
C {lab_pin.sym} 280 2110 0 0 {name=l127 lab=x3b}
C {lab_pin.sym} 280 2080 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=MPS3b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l129 lab=x3b}
C {lab_pin.sym} 500 2080 0 0 {name=l130 lab=sb3}
C {lab_pin.sym} 540 2110 0 0 {name=l131 lab=ph3}
C {lab_pin.sym} 540 2080 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MS4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l133 lab=sw}
C {lab_pin.sym} -20 2340 0 0 {name=l134 lab=ph4}
C {lab_pin.sym} 20 2370 0 0 {name=l135 lab=bb4}
C {lab_pin.sym} 20 2340 0 0 {name=l136 lab=vss}
T {matched to MS1} -20 2385 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 2340 0 0 {name=C4a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2310 0 0 {name=l137 lab=bb4}
C {lab_pin.sym} 260 2370 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2340 0 0 {name=C4b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2310 0 0 {name=l139 lab=bb4}
C {lab_pin.sym} 520 2370 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 2340 0 0 {name=C4c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2310 0 0 {name=l141 lab=bb4}
C {lab_pin.sym} 780 2370 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 2340 0 0 {name=C4d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2310 0 0 {name=l143 lab=bb4}
C {lab_pin.sym} 1040 2370 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNE4a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l145 lab=ph4}
C {lab_pin.sym} -20 2600 0 0 {name=l146 lab=e1}
C {lab_pin.sym} 20 2630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l148 lab=vss}
T {matched to phase 1} -20 2645 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MNE4b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l149 lab=ph4}
C {lab_pin.sym} 240 2600 0 0 {name=l150 lab=e1}
C {lab_pin.sym} 280 2630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l152 lab=vss}
T {second half} 240 2645 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MNS4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l153 lab=ph4}
C {lab_pin.sym} 500 2600 0 0 {name=l154 lab=s1}
C {lab_pin.sym} 540 2630 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 540 2600 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=MNS4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l157 lab=ph4}
C {lab_pin.sym} 760 2600 0 0 {name=l158 lab=s1}
C {lab_pin.sym} 800 2630 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 2600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MPE4a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1020 2600 0 0 {name=l162 lab=e1}
C {lab_pin.sym} 1060 2630 0 0 {name=l163 lab=x4a}
C {lab_pin.sym} 1060 2600 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MPS4a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l165 lab=x4a}
C {lab_pin.sym} -20 2860 0 0 {name=l166 lab=s1}
C {lab_pin.sym} 20 2890 0 0 {name=l167 lab=ph4}
C {lab_pin.sym} 20 2860 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2860 0 0 {name=MPE4b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 240 2860 0 0 {name=l170 lab=e1}
C {lab_pin.sym} 280 2890 0 0 {name=l171 lab=x4b}
C {lab_pin.sym} 280 2860 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2860 0 0 {name=MPS4b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l173 lab=x4b}
C {lab_pin.sym} 500 2860 0 0 {name=l174 lab=s1}
C {lab_pin.sym} 540 2890 0 0 {name=l175 lab=ph4}
C {lab_pin.sym} 540 2860 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MS5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l177 lab=sw}
C {lab_pin.sym} -20 3120 0 0 {name=l178 lab=ph5}
C {lab_pin.sym} 20 3150 0 0 {name=l179 lab=bb5}
C {lab_pin.sym} 20 3120 0 0 {name=l180 lab=vss}
T {matched to MS1} -20 3165 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 3120 0 0 {name=C5a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3090 0 0 {name=l181 lab=bb5}
C {lab_pin.sym} 260 3150 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 3120 0 0 {name=C5b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3090 0 0 {name=l183 lab=bb5}
C {lab_pin.sym} 520 3150 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 3120 0 0 {name=C5c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3090 0 0 {name=l185 lab=bb5}
C {lab_pin.sym} 780 3150 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 3120 0 0 {name=C5d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3090 0 0 {name=l187 lab=bb5}
C {lab_pin.sym} 1040 3150 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MNE5a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l189 lab=ph5}
C {lab_pin.sym} -20 3380 0 0 {name=l190 lab=e2}
C {lab_pin.sym} 20 3410 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 3380 0 0 {name=l192 lab=vss}
T {matched to phase 1} -20 3425 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3380 0 0 {name=MNE5b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3350 0 0 {name=l193 lab=ph5}
C {lab_pin.sym} 240 3380 0 0 {name=l194 lab=e2}
C {lab_pin.sym} 280 3410 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 280 3380 0 0 {name=l196 lab=vss}
T {second half} 240 3425 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3380 0 0 {name=MNS5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3350 0 0 {name=l197 lab=ph5}
C {lab_pin.sym} 500 3380 0 0 {name=l198 lab=s2}
C {lab_pin.sym} 540 3410 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 540 3380 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3380 0 0 {name=MNS5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3350 0 0 {name=l201 lab=ph5}
C {lab_pin.sym} 760 3380 0 0 {name=l202 lab=s2}
C {lab_pin.sym} 800 3410 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 800 3380 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3380 0 0 {name=MPE5a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1020 3380 0 0 {name=l206 lab=e2}
C {lab_pin.sym} 1060 3410 0 0 {name=l207 lab=x5a}
C {lab_pin.sym} 1060 3380 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MPS5a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l209 lab=x5a}
C {lab_pin.sym} -20 3640 0 0 {name=l210 lab=s2}
C {lab_pin.sym} 20 3670 0 0 {name=l211 lab=ph5}
C {lab_pin.sym} 20 3640 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3640 0 0 {name=MPE5b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3610 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 240 3640 0 0 {name=l214 lab=e2}
C {lab_pin.sym} 280 3670 0 0 {name=l215 lab=x5b}
C {lab_pin.sym} 280 3640 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3640 0 0 {name=MPS5b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3610 0 0 {name=l217 lab=x5b}
C {lab_pin.sym} 500 3640 0 0 {name=l218 lab=s2}
C {lab_pin.sym} 540 3670 0 0 {name=l219 lab=ph5}
C {lab_pin.sym} 540 3640 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MS6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l221 lab=sw}
C {lab_pin.sym} -20 3900 0 0 {name=l222 lab=ph6}
C {lab_pin.sym} 20 3930 0 0 {name=l223 lab=bb6}
C {lab_pin.sym} 20 3900 0 0 {name=l224 lab=vss}
T {matched to MS1} -20 3945 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 3900 0 0 {name=C6a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3870 0 0 {name=l225 lab=bb6}
C {lab_pin.sym} 260 3930 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 3900 0 0 {name=C6b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3870 0 0 {name=l227 lab=bb6}
C {lab_pin.sym} 520 3930 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 3900 0 0 {name=C6c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3870 0 0 {name=l229 lab=bb6}
C {lab_pin.sym} 780 3930 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 3900 0 0 {name=C6d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3870 0 0 {name=l231 lab=bb6}
C {lab_pin.sym} 1040 3930 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MNE6a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l233 lab=ph6}
C {lab_pin.sym} -20 4160 0 0 {name=l234 lab=e3}
C {lab_pin.sym} 20 4190 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 4160 0 0 {name=l236 lab=vss}
T {matched to phase 1} -20 4205 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4160 0 0 {name=MNE6b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4130 0 0 {name=l237 lab=ph6}
C {lab_pin.sym} 240 4160 0 0 {name=l238 lab=e3}
C {lab_pin.sym} 280 4190 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 280 4160 0 0 {name=l240 lab=vss}
T {second half} 240 4205 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4160 0 0 {name=MNS6a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4130 0 0 {name=l241 lab=ph6}
C {lab_pin.sym} 500 4160 0 0 {name=l242 lab=s3}
C {lab_pin.sym} 540 4190 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 540 4160 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4160 0 0 {name=MNS6b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4130 0 0 {name=l245 lab=ph6}
C {lab_pin.sym} 760 4160 0 0 {name=l246 lab=s3}
C {lab_pin.sym} 800 4190 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 800 4160 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4160 0 0 {name=MPE6a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4130 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1020 4160 0 0 {name=l250 lab=e3}
C {lab_pin.sym} 1060 4190 0 0 {name=l251 lab=x6a}
C {lab_pin.sym} 1060 4160 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=MPS6a l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l253 lab=x6a}
C {lab_pin.sym} -20 4420 0 0 {name=l254 lab=s3}
C {lab_pin.sym} 20 4450 0 0 {name=l255 lab=ph6}
C {lab_pin.sym} 20 4420 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4420 0 0 {name=MPE6b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4390 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 240 4420 0 0 {name=l258 lab=e3}
C {lab_pin.sym} 280 4450 0 0 {name=l259 lab=x6b}
C {lab_pin.sym} 280 4420 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4420 0 0 {name=MPS6b l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4390 0 0 {name=l261 lab=x6b}
C {lab_pin.sym} 500 4420 0 0 {name=l262 lab=s3}
C {lab_pin.sym} 540 4450 0 0 {name=l263 lab=ph6}
C {lab_pin.sym} 540 4420 0 0 {name=l264 lab=vdd}
T {Junction areas: the kit's sg13_lv subcircuit computes as, ad, ps and pd from w and ng when they are left at zero.} -400 -680 0 0 0.15 0.15 {}
T {No wire loads: every bench simulates the layout drawn by layout/hf_core.tcl, extracted, and the configuration hf_core checks it against this schematic.} -400 -650 0 0 0.15 0.15 {}
T {Last stage of phase p (p = 1 to 3): NOR(e_p, sb_p); of phase p+3: NOR(e_p, s_p). Every device is split into two halves that the layout places point-symmetrically about the core's centre.} -400 -620 0 0 0.15 0.15 {}
