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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPQ l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=phb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {sampling edge: q falling lifts phb through this device alone. 8u in one finger because its rise sets the switch's falling edge (two fingers left the operating point of the whole macro at NaN at ss): at 3u the slow edge cost 2.9 dB at ss and 85 C} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=phb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {holds phb high in power-down} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNQ l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=phb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {stack weaker than MPQ on purpose: phb falls late, which is the non-overlap gap. 3.2u with MPQ at 8u gives 16 ps at tt and 9 ps at fast; 3u gave 19 ps at tt} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNP l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ns}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {pd side of the stack, next to vss} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=pdb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {pd inverter} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=pdb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {pd inverter} 1280 45 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=CWPHB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=phb}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=vss}
T {route to the last buffer in the core} -20 305 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit's sg13_lv subcircuit computes them from w and ng.} -400 560 0 0 0.15 0.15 {}
T {phb = not(q and not pd), skewed: the phase ends one gate after q falls and starts late because the NMOS stack is weak.} -400 590 0 0 0.15 0.15 {}
