v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -220 0 0 {name=p3 lab=phb}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=qa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, the one tap on q: 3u of gate, so the ring sees a light load} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=qa}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=q}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {input inverter} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MBP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qa}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=qd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {second inverter, scaled by 3 to drive the last stage's 23u of gate} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MBN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=qd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=qa}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {second inverter} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPQ l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=qd}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=phb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {sampling edge: qd falling lifts phb through this device alone. 16u because its rise, through the last buffer, sets the switch's falling edge, and the drawn core puts about 12 fF of wire on phb; 8u lost 2 dB at ss and 85 C on the extracted core} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=phb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {holds phb high in power-down} 1280 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNQ l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=phb}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=qd}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=ns}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {stack weaker than MPQ on purpose: phb falls late, which is the non-overlap gap. 7u gives about 15 ps at tt and 13 ps at fast on the extracted core; 6u gave 22 ps at tt} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MNP l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=ns}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 280 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l32 lab=vss}
T {pd side of the stack, next to vss} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 540 290 0 0 {name=l35 lab=pdb}
C {lab_pin.sym} 540 260 0 0 {name=l36 lab=vdd}
T {pd inverter} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=pdb}
C {lab_pin.sym} 760 260 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 800 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l40 lab=vss}
T {pd inverter} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=CWPHB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l41 lab=phb}
C {lab_pin.sym} 0 590 0 0 {name=l42 lab=vss}
T {route to the last buffer in the core} -20 605 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit's sg13_lv subcircuit computes them from w and ng.} -400 860 0 0 0.15 0.15 {}
T {phb = not(q and not pd) through two inverters, skewed: the phase ends one gate after qd falls and starts late because the NMOS stack is weak.} -400 890 0 0 0.15 0.15 {}
