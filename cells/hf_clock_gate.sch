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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=31u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gin}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage, self-biased on gin; P/N near 2.2 switches at mid-rail at ss} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MIN l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=clkn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=gin}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {first stage; the self-bias, not this ratio, centres clkn. Drives the second stage's 84 um of gate} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MSP l=0.13u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=drv}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clkn}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {second stage; drives the driver's 96 um of gate. A 32u PMOS behind a larger driver left drv at 0.86 V at ss and 85 C, so gclk never fell below 0.1 V} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MSN l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=drv}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=sx}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {second stage, next to drv; 40u with the 40u footer in series acts as about 20u, half of MSP at ss, so drv rises and falls alike} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSF l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=sx}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=en_gate}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {enable footer; off while the gate is closed. Matched to MSN; at 64u it leaked 0.12 uA more in power-down at the fast corner} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MSQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=drv}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=en_gate}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
T {holds drv high, and so gclk low, while the gate is closed and in power-down} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MHP l=0.13u w=150u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l25 lab=hx}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {power-down header; static while the macro runs, and in series with MDP it stops the driver's leakage in power-down. At 300u it sped the rise of gclk but leaked 0.25 uA more at the fast corner} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MDP l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l29 lab=gclk}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=drv}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=hx}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vdd}
T {driver for the clock pins of nine flip-flops (both rings), about 108 um of gate} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MDN l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=gclk}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=drv}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vss}
T {driver; 36u against the 72u PMOS behind its header, so gclk reaches vss within the short low phase that follows a falling supply edge at ss (at 24u it stopped at 0.05 to 0.09 V and both rings lost their tokens) and is high for about 49 % at ss and 1.08 V} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MCP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l37 lab=cx}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vdd}
T {clkb = nor(clk, pd), a small branch for the latch and the third synchroniser stage} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MCP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=cx}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {clkb branch} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MCN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {clkb branch; drives about 14 um of gate} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 540 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vss}
T {holds clkb low in power-down} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=ML1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l53 lab=l1}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=en}
C {lab_pin.sym} 800 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vdd}
T {latch, transparent while clk is high} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l57 lab=en_raw}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 1060 490 0 0 {name=l59 lab=l1}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vdd}
T {latch clock device} 1020 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=en_raw}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=l2}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {latch clock device on clk itself, so the latch closes before clkb can move run} -20 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l65 lab=l2}
C {lab_pin.sym} 240 780 0 0 {name=l66 lab=en}
C {lab_pin.sym} 280 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l68 lab=vss}
T {latch} 240 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MEP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l69 lab=en_gate}
C {lab_pin.sym} 500 780 0 0 {name=l70 lab=en_raw}
C {lab_pin.sym} 540 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 540 780 0 0 {name=l72 lab=vdd}
T {latched enable into the footer; 8u for the 40u footer; at 4u the footer was only half on in the first clkn high phase after the release} 500 825 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l73 lab=en_gate}
C {lab_pin.sym} 760 780 0 0 {name=l74 lab=en_raw}
C {lab_pin.sym} 800 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l76 lab=vss}
T {latched enable} 760 825 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=CWCN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l77 lab=clkn}
C {lab_pin.sym} 1040 810 0 0 {name=l78 lab=vss}
T {first stage to second stage route} 1020 825 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CWCB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l79 lab=clkb}
C {lab_pin.sym} 0 1070 0 0 {name=l80 lab=vss}
T {clkb route} -20 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 260 1040 0 0 {name=CWDRV model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1010 0 0 {name=l81 lab=drv}
C {lab_pin.sym} 260 1070 0 0 {name=l82 lab=vss}
T {second stage to driver route} 240 1085 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 520 1040 0 0 {name=CWEN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l83 lab=en_gate}
C {lab_pin.sym} 520 1070 0 0 {name=l84 lab=vss}
T {footer gate route} 500 1085 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1340 0 0 0.15 0.15 {}
T {gclk is the complement of clk through three inverting stages. The first stage takes clk through CCG and is biased from its own output through the switch and RG, so the mean of clkn sits at its switching point and clkn is high for close to half the period whatever the clk high time. Without it each stage lengthened the longer half of a short clk pulse at ss, and a clk high time of 43 % gave a gclk high time of 80 %.} -400 1370 0 0 0.15 0.15 {}
T {The gate acts on the second stage through its footer. en_gate changes only while clk is high, when the first stage holds the series device off and drv high, so the footer never cuts a pulse and the first gclk pulse after the release is a whole one.} -400 1400 0 0 0.15 0.15 {}
T {clkb comes from its own small NOR, off the fast path, and the latch closes on clk itself. run can change only after clk has fallen, and the latch passes it at the next high phase.} -400 1430 0 0 0.15 0.15 {}
T {In power-down run is low, so en_gate is low, drv rests high and gclk low, and the header is off. The bias switch is open and MGPD holds gin low, so the first stage draws no current. clkb rests low, the latch is transparent and no node floats.} -400 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CCG model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1300 30 0 0 {name=l86 lab=gin}
T {216 fF, about three times the first stage's gate, so gin swings about 0.8 V} 1280 45 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RG w=0.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l87 lab=gfb}
C {lab_pin.sym} 1560 30 0 0 {name=l88 lab=gin}
T {about 1.3 kohm; with the switch it settles the bias within about 1 ns of clk starting or of the gate opening, so the first gclk pulses after the release are not cut short by the 36u driver. At 10 kohm and a 2u switch the bias was still moving when the ring was released, and the ring lost its token} 1540 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MGTN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l89 lab=clkn}
C {lab_pin.sym} 1280 260 0 0 {name=l90 lab=pdb}
C {lab_pin.sym} 1320 290 0 0 {name=l91 lab=gfb}
C {lab_pin.sym} 1320 260 0 0 {name=l92 lab=vss}
T {bias switch, open in power-down} 1280 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MGTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l93 lab=clkn}
C {lab_pin.sym} 1540 260 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 1580 230 0 0 {name=l95 lab=gfb}
C {lab_pin.sym} 1580 260 0 0 {name=l96 lab=vdd}
T {bias switch, PMOS half} 1540 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MGPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l97 lab=gin}
C {lab_pin.sym} 1280 520 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 1320 550 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1320 520 0 0 {name=l100 lab=vss}
T {holds gin low in power-down, so the first stage never rests at mid-rail} 1280 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l101 lab=pdb}
C {lab_pin.sym} 1540 520 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 1580 490 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l104 lab=vdd}
T {pd inverter for the bias switch} 1540 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MPBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l105 lab=pdb}
C {lab_pin.sym} 1280 780 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1320 810 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1320 780 0 0 {name=l108 lab=vss}
T {pd inverter} 1280 825 0 0 0.12 0.12 {}
