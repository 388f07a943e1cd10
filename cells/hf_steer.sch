v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=set}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=reset}
C {opin.sym} -400 -220 0 0 {name=p3 lab=s}
C {opin.sym} -400 -180 0 0 {name=p4 lab=sb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=set}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ya}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {latch, set side; the set and reset pins are the only loads on the ring outputs besides the next stage} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ya}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=qi}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=qn}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {latch} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=qn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=set}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {latch} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=qi}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {latch} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=reset}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=yb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {latch, reset side} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=yb}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=qi}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
T {latch} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=qi}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 280 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vss}
T {latch} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=qi}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=qn}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {latch} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=qi}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vdd}
T {buffer of s} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=qi}
C {lab_pin.sym} 1060 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {buffer of s} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPS2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=sn}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=s}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {buffer of s: drives the 16u steering PMOS and the steering NMOS of one last stage, and the route into the core} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MNS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=s}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {buffer of s} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=qn}
C {lab_pin.sym} 540 550 0 0 {name=l51 lab=sbn}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vdd}
T {buffer of sb} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l53 lab=sbn}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=qn}
C {lab_pin.sym} 800 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vss}
T {buffer of sb} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MPB4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=sbn}
C {lab_pin.sym} 1060 550 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vdd}
T {buffer of sb, as MPS2} 1020 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=sb}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=sbn}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {buffer of sb} -20 825 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1300 0 0 0.15 0.15 {}
T {A NOR latch with no reset. One-hot ring outputs never raise set and reset together, and each latch is set or reset at least one clk period before the window it steers.} -400 1330 0 0 0.15 0.15 {}
T {The outputs are buffered because the last stages load s and sb with their series PMOS. With the latch on that gate directly, a phase pulsed in both windows of its pair at the slow corner.} -400 1360 0 0 0.15 0.15 {}
