v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=lo_in}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=lo_in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {150 fF, about 7x the gate load of MP1 and MN1, so most of the LO reaches in} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RF w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=fb}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=in}
T {about 10 kohm; with the switch in series the input high-pass stays below 100 MHz} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=out1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {feedback switch; keep it small, because its mid-rail resistance and nonlinearity set the clk duty together with the inverter ratio (with a 4u pair clk peaked at 0.38 V at ss, -40 C)} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=out1}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vdd}
T {feedback switch, PMOS half} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MDU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=in}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vdd}
T {leakage divider, upper half; off at every bias} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MDL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=in}
T {lower half, the same device with gate, source and n-well on in, so the two halves leak alike at any corner and meet at mid-rail. 4u, so that they outweigh the gate leakage on in at tt and at 85 C} 1280 45 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CXN model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l65 lab=in}
C {lab_pin.sym} 1560 30 0 0 {name=l66 lab=xn}
T {108 fF, grounded by MXN in power-down; with CXP it cuts the LO swing on in from about 1.0 V to 0.45 to 0.55 V pp} 1540 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MXN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 1800 0 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 1840 30 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l70 lab=vss}
T {4u, because at 2u (with 75 fF) the LO still swung 0.8 V pp on in at ss, -40 C. Off while running, so xn floats with in and CXN loads in only through its bottom-plate capacitance} 1800 45 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1560 260 0 0 {name=CXP model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l71 lab=in}
C {lab_pin.sym} 1560 290 0 0 {name=l72 lab=xp}
T {tied to vdd in power-down, the mirror of CXN: when pd rises, xn falls and xp rises by about the same step, so the level on in stays where the self-bias left it} 1540 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=MXP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1800 260 0 0 {name=l74 lab=pdb}
C {lab_pin.sym} 1840 290 0 0 {name=l75 lab=xp}
C {lab_pin.sym} 1840 260 0 0 {name=l76 lab=vdd}
T {2x MXN for the same resistance} 1800 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l77 lab=out1}
C {lab_pin.sym} 1540 520 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 1580 550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l80 lab=vss}
T {holds out1 low in power-down when in sits below the threshold of MN1 (cold, LO off), so stage 2 never sees a mid-rail input} 1540 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MGC l=1.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l81 lab=in}
C {lab_pin.sym} 1800 520 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 1840 550 0 0 {name=l83 lab=in}
C {lab_pin.sym} 1840 520 0 0 {name=l84 lab=vss}
T {gate-leakage pull-up: in power-down its gate at vdd leaks into in about as much as the gates of MN1 and MP1 leak out of it, so in stays near mid-rail at ss, -40 C, where the divider is too weak (0.06 V without it). Long and narrow, so it adds little to in while pd is low} 1800 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MH l=0.13u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=hv}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
T {power gate of the first inverter; at 8x MP1 the duty moves less than 1.5 points over corner and frequency (4x let it fall 3 points at ss, 4.8 GHz). In power-down it leaks through MP1 into MN1, because in now rests at mid-rail} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=hv}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=in}
C {lab_pin.sym} 280 290 0 0 {name=l27 lab=out1}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {self-biased inverter} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN1 l=0.13u w=9.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=out1}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=in}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {P/N = 10/9.5 puts the clk high time near 47 % at every corner; each extra um takes off about 0.8 points} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MP2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=out1}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=out2}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vdd}
T {fanout about 1.5 from the first inverter; drives the 56u/20u clock driver} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MN2 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=out2}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=out1}
C {lab_pin.sym} 1060 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {P/N = 2; 10/4 and 6/4 moved the duty by 6 and 13 points between ss and ff} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MP3 l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l42 lab=out2}
C {lab_pin.sym} 1320 290 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1320 260 0 0 {name=l44 lab=vdd}
T {clock driver for about 60 um of gate and 10 fF of wire (three synchroniser stages, the ring gate, the prescaler gate); 18u/8u left 75 ps edges at tt and the ring lost its token; P/N near 2.8 keeps the high time near 46 % at ss} 1280 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN3 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l45 lab=clk}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=out2}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=vss}
T {clock driver} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MPPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 280 550 0 0 {name=l51 lab=pdb}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=vdd}
T {pd inverter} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 500 520 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 540 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l56 lab=vss}
T {pd inverter} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 780 520 0 0 {name=CWIN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l57 lab=in}
C {lab_pin.sym} 780 550 0 0 {name=l58 lab=vss}
T {input node route, to the divider and both power-down capacitors} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1040 520 0 0 {name=CWO1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l59 lab=out1}
C {lab_pin.sym} 1040 550 0 0 {name=l60 lab=vss}
T {first stage output route} 1020 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=CWO2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l61 lab=out2}
C {lab_pin.sym} 1300 550 0 0 {name=l62 lab=vss}
T {second stage output route} 1280 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CWCLK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 0 810 0 0 {name=l64 lab=vss}
T {clk inside the cell; the clock tree is outside} -20 825 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit's sg13_lv subcircuit computes them from w and ng.} -400 1080 0 0 0.15 0.15 {}
T {In power-down MH cuts the first inverter, MPD1 pins out1 low and the switch opens the loop, so clk rests low. The input keeps its mid-rail level (MDU, MDL, MGC), and CXN and CXP load it so the LO swing stays inside the rails.} -400 1110 0 0 0.15 0.15 {}
T {Internal nets in and out1 are probed by name in the loop-gain testbench.} -400 1140 0 0 0.15 0.15 {}
