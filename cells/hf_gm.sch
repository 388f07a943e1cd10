v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=pbias}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=outp}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=vss}
T {Junction areas: the kit's sg13_lv subcircuit computes as, ad, ps and pd from w and ng when they are left at zero.} -600 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MT l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {12 fingers of the bias unit (4u/0.5u at 50 uA) give the 0.6 mA tail with about 0.2 V of headroom to spare at the slow corner} 40 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=M1 l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -130 30 0 0 {name=l6 lab=outn}
C {lab_pin.sym} -170 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} -130 0 0 0 {name=l8 lab=nwell}
T {200 um, L min: gm/Id near 17 at 0.3 mA keeps the pair in moderate inversion with its gate at 0 V; its gate capacitance is part of the path capacitor; n-well on nwell, a filtered copy of vdd, so body effect lifts the common source and the pair stays saturated at the fast corner and 85 C} -110 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M2 l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 170 30 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 130 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 170 0 0 0 {name=l12 lab=nwell}
T {matched to M1} 190 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=CWT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 400 -170 0 0 {name=l14 lab=vss}
T {tail node} 420 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CWI1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 400 30 0 0 {name=l16 lab=vss}
T {input route from the path capacitor} 420 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 0 0 0 {name=CWI2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 550 -30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 550 30 0 0 {name=l18 lab=vss}
T {matched to CWI1} 570 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CWO1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 700 30 0 0 {name=l20 lab=vss}
T {drain to the shared load} 720 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 850 0 0 0 {name=CWO2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 850 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 850 30 0 0 {name=l22 lab=vss}
T {matched to CWO1} 870 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RW w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=nwell}
T {about 65 kohm: with CW the pair's n-well sees vdd through a 65 ns pole. With the well on vdd itself, every supply edge moved the common source by body effect, and Cgs carried the step onto the held path capacitors, which the path sequence turned into a differential bump at the output. Only junction leakage flows, so the well sits at vdd} 20 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CW model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l25 lab=nwell}
C {lab_pin.sym} 300 330 0 0 {name=l26 lab=vss}
T {1 pF: the well filter's capacitor, 26 um square} 320 290 0 0 0.15 0.15 {}
