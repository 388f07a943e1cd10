v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {opin.sym} -400 -220 0 0 {name=p3 lab=gclk}
C {opin.sym} -400 -180 0 0 {name=p4 lab=en_l}
C {opin.sym} -400 -140 0 0 {name=p5 lab=en_lb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {latch clock} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {latch clock} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=l1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {latch, transparent while clk is low} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=en_lb}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=l1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {latch clock device} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=en_lb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=l2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {latch clock device} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=l2}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {latch} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l25 lab=en_l}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=en_lb}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {latched enable} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=en_l}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=en_lb}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {latched enable} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MNP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l33 lab=gb}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 800 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vdd}
T {NAND pull-up; small, because clk also drives the ring gate} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MNP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l37 lab=gb}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=en_l}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vdd}
T {matched to MNP1} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=gb}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=gx}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {NAND pull-down, clk next to gb} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MNN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=gx}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=en_l}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {NAND pull-down} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MDP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l49 lab=gclk}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=gb}
C {lab_pin.sym} 540 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vdd}
T {drives one flip-flop clock, about 12 um of gate} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MDN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l53 lab=gclk}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=gb}
C {lab_pin.sym} 800 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vss}
T {clock driver} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1040 520 0 0 {name=CWGB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l57 lab=gb}
C {lab_pin.sym} 1040 550 0 0 {name=l58 lab=vss}
T {NAND to driver route} 1020 565 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1080 0 0 0.15 0.15 {}
T {The same latch-based gate as hf_clock_gate, sized for the first prescaler stage alone.} -400 1110 0 0 0.15 0.15 {}
