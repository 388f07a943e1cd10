v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=d}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=en}
C {opin.sym} -400 -180 0 0 {name=p4 lab=q}
C {opin.sym} -400 -140 0 0 {name=p5 lab=qb}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rst_n}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, wide because the stack must charge n1 in the low phase} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {input stage clock device} 180 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPE l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {enable input, matched to MP1} 380 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=x0}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {input pull-down, not limited to one clock phase} 580 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=x0}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=x5}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {enable input in series with MN1} 780 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNR1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=x5}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=rst_n}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=vss}
T {reset opens the n1 pull-down} -20 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 280 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 180 250 0 0 {name=l26 lab=rst_n}
C {lab_pin.sym} 220 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 250 0 0 {name=l28 lab=vdd}
T {reset pins n1 high} 180 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MP3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=vdd}
T {precharge of n2} 380 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MN2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
T {second stage 2x the input NMOS: discharges n2 early in the high phase} 580 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l40 lab=vss}
T {second stage 2x the input NMOS} 780 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l41 lab=qb}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vdd}
T {qb pull-up} -20 545 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 180 500 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 220 530 0 0 {name=l47 lab=x3}
C {lab_pin.sym} 220 500 0 0 {name=l48 lab=vss}
T {qb pull-down clock device, next to qb so that x3 cannot share charge with qb in the low phase} 180 545 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l49 lab=x3}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 420 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l52 lab=vss}
T {qb pull-down} 380 545 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} 620 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l56 lab=vdd}
T {reset pins qb high in the low phase} 580 545 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l57 lab=q}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=vdd}
T {output inverter: next stage, phase driver and wire} 780 545 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MN6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=q}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=vss}
T {output inverter} -20 795 0 0 0.12 0.12 {}
