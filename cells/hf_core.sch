v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=sw}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=phb1}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=phb2}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=phb3}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=phb4}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=phb5}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=phb6}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=bb1}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=bb2}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=bb3}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=bb4}
C {iopin.sym} -600 -270 0 0 {name=p12 lab=bb5}
C {iopin.sym} -600 -240 0 0 {name=p13 lab=bb6}
C {iopin.sym} -600 -210 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p15 lab=vss}
T {Junction areas: the kit's sg13_lv subcircuit computes as, ad, ps and pd from w and ng when they are left at zero.} -600 -680 0 0 0.2 0.2 {}
T {No wire loads: every bench simulates the layout drawn by layout/hf_core.tcl, extracted, and the configuration hf_core checks it against this schematic.} -600 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=phb1}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=ph1}
C {lab_pin.sym} 20 -460 0 0 {name=l4 lab=vdd}
T {6 um: the rising edge only opens the window, so the phase input load is kept down} 40 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} -20 -340 0 0 {name=l6 lab=phb1}
C {lab_pin.sym} 20 -310 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -340 0 0 {name=l8 lab=vss}
T {8 um: the falling edge is the sampling instant, into about 20 fF of wire and the 16 um switch gate} 40 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=sw}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=bb1}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vss}
T {16 um, L min: R_on near 35 ohm, so the path RC stays well under the on-time and the cap tracks the RF} 340 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C1a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l13 lab=bb1}
C {lab_pin.sym} 600 -370 0 0 {name=l14 lab=vss}
T {four 0.1 pF units make the 0.4 pF path capacitor, so the array can be drawn in common centroid; with the 0.2 pF of transconductor gate the path sees about 0.6 pF, and a path RC this small tracks the 15th harmonic well} 620 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 -400 0 0 {name=C1b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -430 0 0 {name=l15 lab=bb1}
C {lab_pin.sym} 750 -370 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=C1c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l17 lab=bb1}
C {lab_pin.sym} 900 -370 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -400 0 0 {name=C1d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -430 0 0 {name=l19 lab=bb1}
C {lab_pin.sym} 1050 -370 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l26 lab=phb2}
C {lab_pin.sym} 20 -130 0 0 {name=l27 lab=ph2}
C {lab_pin.sym} 20 -160 0 0 {name=l28 lab=vdd}
T {matched to MP1} 40 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l29 lab=ph2}
C {lab_pin.sym} -20 -40 0 0 {name=l30 lab=phb2}
C {lab_pin.sym} 20 -10 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 -40 0 0 {name=l32 lab=vss}
T {matched to MN1} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MS2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l33 lab=sw}
C {lab_pin.sym} 280 -100 0 0 {name=l34 lab=ph2}
C {lab_pin.sym} 320 -70 0 0 {name=l35 lab=bb2}
C {lab_pin.sym} 320 -100 0 0 {name=l36 lab=vss}
T {matched to MS1} 340 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C2a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l37 lab=bb2}
C {lab_pin.sym} 600 -70 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 -100 0 0 {name=C2b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l39 lab=bb2}
C {lab_pin.sym} 750 -70 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C2c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l41 lab=bb2}
C {lab_pin.sym} 900 -70 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -100 0 0 {name=C2d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l43 lab=bb2}
C {lab_pin.sym} 1050 -70 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l50 lab=phb3}
C {lab_pin.sym} 20 170 0 0 {name=l51 lab=ph3}
C {lab_pin.sym} 20 140 0 0 {name=l52 lab=vdd}
T {matched to MP1} 40 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l53 lab=ph3}
C {lab_pin.sym} -20 260 0 0 {name=l54 lab=phb3}
C {lab_pin.sym} 20 290 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l56 lab=vss}
T {matched to MN1} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=sw}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=ph3}
C {lab_pin.sym} 320 230 0 0 {name=l59 lab=bb3}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=vss}
T {matched to MS1} 340 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C3a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l61 lab=bb3}
C {lab_pin.sym} 600 230 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 200 0 0 {name=C3b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 170 0 0 {name=l63 lab=bb3}
C {lab_pin.sym} 750 230 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C3c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l65 lab=bb3}
C {lab_pin.sym} 900 230 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 200 0 0 {name=C3d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 170 0 0 {name=l67 lab=bb3}
C {lab_pin.sym} 1050 230 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l74 lab=phb4}
C {lab_pin.sym} 20 470 0 0 {name=l75 lab=ph4}
C {lab_pin.sym} 20 440 0 0 {name=l76 lab=vdd}
T {matched to MP1} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l77 lab=ph4}
C {lab_pin.sym} -20 560 0 0 {name=l78 lab=phb4}
C {lab_pin.sym} 20 590 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l80 lab=vss}
T {matched to MN1} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MS4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l81 lab=sw}
C {lab_pin.sym} 280 500 0 0 {name=l82 lab=ph4}
C {lab_pin.sym} 320 530 0 0 {name=l83 lab=bb4}
C {lab_pin.sym} 320 500 0 0 {name=l84 lab=vss}
T {matched to MS1} 340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C4a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l85 lab=bb4}
C {lab_pin.sym} 600 530 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 500 0 0 {name=C4b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l87 lab=bb4}
C {lab_pin.sym} 750 530 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C4c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l89 lab=bb4}
C {lab_pin.sym} 900 530 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 500 0 0 {name=C4d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 470 0 0 {name=l91 lab=bb4}
C {lab_pin.sym} 1050 530 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MP5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=l98 lab=phb5}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=ph5}
C {lab_pin.sym} 20 740 0 0 {name=l100 lab=vdd}
T {matched to MP1} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MN5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l101 lab=ph5}
C {lab_pin.sym} -20 860 0 0 {name=l102 lab=phb5}
C {lab_pin.sym} 20 890 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=l104 lab=vss}
T {matched to MN1} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MS5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l105 lab=sw}
C {lab_pin.sym} 280 800 0 0 {name=l106 lab=ph5}
C {lab_pin.sym} 320 830 0 0 {name=l107 lab=bb5}
C {lab_pin.sym} 320 800 0 0 {name=l108 lab=vss}
T {matched to MS1} 340 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C5a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l109 lab=bb5}
C {lab_pin.sym} 600 830 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 800 0 0 {name=C5b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 770 0 0 {name=l111 lab=bb5}
C {lab_pin.sym} 750 830 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C5c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l113 lab=bb5}
C {lab_pin.sym} 900 830 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 800 0 0 {name=C5d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 770 0 0 {name=l115 lab=bb5}
C {lab_pin.sym} 1050 830 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l122 lab=phb6}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=ph6}
C {lab_pin.sym} 20 1040 0 0 {name=l124 lab=vdd}
T {matched to MP1} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MN6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l125 lab=ph6}
C {lab_pin.sym} -20 1160 0 0 {name=l126 lab=phb6}
C {lab_pin.sym} 20 1190 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l128 lab=vss}
T {matched to MN1} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MS6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l129 lab=sw}
C {lab_pin.sym} 280 1100 0 0 {name=l130 lab=ph6}
C {lab_pin.sym} 320 1130 0 0 {name=l131 lab=bb6}
C {lab_pin.sym} 320 1100 0 0 {name=l132 lab=vss}
T {matched to MS1} 340 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=C6a model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l133 lab=bb6}
C {lab_pin.sym} 600 1130 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 1100 0 0 {name=C6b model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1070 0 0 {name=l135 lab=bb6}
C {lab_pin.sym} 750 1130 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=C6c model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l137 lab=bb6}
C {lab_pin.sym} 900 1130 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1100 0 0 {name=C6d model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1070 0 0 {name=l139 lab=bb6}
C {lab_pin.sym} 1050 1130 0 0 {name=l140 lab=vss}
