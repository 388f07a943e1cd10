v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=d}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {opin.sym} -400 -180 0 0 {name=p4 lab=qb}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=set}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage clock device at vdd, so that x1 is charged in the high phase and helps n1 up when d falls late} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {restores n1 in the low phase after d falls; this restore sets the slow-corner limit} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {small: a fast n1 fall races the previous stage hold} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {precharge of n2} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {clock device next to n2, so that a floating n1 cannot couple n2 down} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=x2}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {n2 discharge when n1 is high} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP4 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {qb rise, the capture of a 0} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {clock device next to qb} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MN4 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vss}
T {qb fall, the capture of a 1} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=set}
C {lab_pin.sym} 1060 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {set pins qb low, so q high; minimum width keeps qb light} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=q}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {output inverter: next stage and one tap of 3 um (the phase driver's input inverter)} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MN6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=q}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {strong q fall, because the next stage restores n1 only after q falls} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 520 520 0 0 {name=CWN1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 520 550 0 0 {name=l50 lab=vss}
T {internal route} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 780 520 0 0 {name=CWN2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 780 550 0 0 {name=l52 lab=vss}
T {internal route} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1040 520 0 0 {name=CWQB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 1040 550 0 0 {name=l54 lab=vss}
T {internal route} 1020 565 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1080 0 0 0.15 0.15 {}
T {Sizes from a search at ss, 1.08 V, -40 C with clk at 4.8 GHz: the ring divided correctly with clk high for 42 to 56 % of the period.} -400 1110 0 0 0.15 0.15 {}
T {The set device acts only while the stage clock rests low, when n1 and n2 are driven and qb alone floats, so it fights nothing.} -400 1140 0 0 0.15 0.15 {}
