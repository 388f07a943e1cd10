v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -180 0 0 {name=p4 lab=gclk}
C {opin.sym} -400 -140 0 0 {name=p5 lab=clkb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBP1 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=bx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nor_out = nor(clk, pd): low in power-down, so drv rests high and the driver and side branch rest with their nodes driven} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MBP2 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=nor_out}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=bx}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {series pull-up, wide so that nor_out rises about as fast as it falls} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MBN1 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=nor_out}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {nor_out drives the second stage alone} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=nor_out}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {power-down} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MSP l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=drv}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=nor_out}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {second stage; its ratio to MSN trims the gclk high time} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSN l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=drv}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=nor_out}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {second stage} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MHP l=0.13u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l25 lab=hx}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=en_lb}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {header of the driver; on and static while the ring runs, so gclk keeps the duty of a plain inverter chain} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MDP l=0.13u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l29 lab=gclk}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=drv}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=hx}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vdd}
T {driver for the clock pins of six flip-flops, about 72 um of gate} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MDN l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=gclk}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=drv}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vss}
T {driver} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MDH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=gclk}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=en_lb}
C {lab_pin.sym} 1060 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {holds gclk low while the gate is closed} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MKP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=drv}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {side inverter for the latch and the third synchroniser stage, about 13 um of gate kept off nor_out} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MKN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=drv}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {side inverter; clkb rises only after drv has fallen, which closes the latch} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l49 lab=l1}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=en}
C {lab_pin.sym} 540 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vdd}
T {latch, transparent while drv is high and gclk is held low} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l53 lab=en_raw}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 800 490 0 0 {name=l55 lab=l1}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vdd}
T {latch clock device} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l57 lab=en_raw}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=drv}
C {lab_pin.sym} 1060 550 0 0 {name=l59 lab=l2}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vss}
T {latch clock device} 1020 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=l2}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=en}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {latch} -20 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l65 lab=en_l}
C {lab_pin.sym} 240 780 0 0 {name=l66 lab=en_raw}
C {lab_pin.sym} 280 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=l68 lab=vdd}
T {latched enable} 240 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l69 lab=en_l}
C {lab_pin.sym} 500 780 0 0 {name=l70 lab=en_raw}
C {lab_pin.sym} 540 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l72 lab=vss}
T {latched enable} 500 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MFP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l73 lab=en_lb}
C {lab_pin.sym} 760 780 0 0 {name=l74 lab=en_l}
C {lab_pin.sym} 800 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 800 780 0 0 {name=l76 lab=vdd}
T {drives the header gate} 760 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l77 lab=en_lb}
C {lab_pin.sym} 1020 780 0 0 {name=l78 lab=en_l}
C {lab_pin.sym} 1060 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1060 780 0 0 {name=l80 lab=vss}
T {drives the header gate} 1020 825 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CWNOR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l81 lab=nor_out}
C {lab_pin.sym} 0 1070 0 0 {name=l82 lab=vss}
T {first stage to second stage route} -20 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 260 1040 0 0 {name=CWCB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1010 0 0 {name=l83 lab=clkb}
C {lab_pin.sym} 260 1070 0 0 {name=l84 lab=vss}
T {side branch route} 240 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 520 1040 0 0 {name=CWDRV model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l85 lab=drv}
C {lab_pin.sym} 520 1070 0 0 {name=l86 lab=vss}
T {second stage to driver route} 500 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 780 1040 0 0 {name=CWEN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l87 lab=en_lb}
C {lab_pin.sym} 780 1070 0 0 {name=l88 lab=vss}
T {header gate route} 760 1085 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1340 0 0 0.15 0.15 {}
T {gclk is the complement of clk through three inverting stages, so its high time is the clk low time. The squarer clk is high for less than half the period at the slow corner, and the ring wants its high phase at least as long as its low phase there.} -400 1370 0 0 0.15 0.15 {}
T {The gate switches the header of the last stage, not a logic gate in the clock path, so that gclk keeps the duty of a plain inverter chain at every corner.} -400 1400 0 0 0.15 0.15 {}
T {en is latched only while drv is high, when the driver output is held low by its NMOS, so the header turns on or off without a runt. The latch is dynamic while drv is low. In power-down drv rests high and clkb low, so the latch is transparent and no node floats.} -400 1430 0 0 0.15 0.15 {}
T {clkb, which clocks the latch and the third synchroniser stage, comes from drv through the side inverter and not from nor_out. The latch therefore closes (drv falls) before run can change, and nor_out carries only the second stage.} -400 1460 0 0 0.15 0.15 {}
