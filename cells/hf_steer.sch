v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=set}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=reset}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -180 0 0 {name=p4 lab=s}
C {opin.sym} -400 -140 0 0 {name=p5 lab=sb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=set}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {set: pulls qn low against MPA, which is on while the latch is reset. The set and reset pins load the ring outputs with this NMOS alone} -20 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNR l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=qi}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {reset: pulls qi low against MPB} 240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qi}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=qn}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {latch inverter, qn = not qi; half the set device, so the set wins while the ring output is still creeping up} 500 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNA l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=qi}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {latch inverter} 760 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=qi}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {latch inverter, qi = not qn} 1020 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNB l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=qi}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {latch inverter} -20 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPS l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=qn}
C {lab_pin.sym} 280 290 0 0 {name=l27 lab=s}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {output stage of s = nand(qn, not pd): drives the 2 x 8u steering PMOS and the steering NMOS of one last stage, and the route into the core} 240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=s}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vdd}
T {holds s high in power-down} 500 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MNS2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=s}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=qn}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=ns}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vss}
T {output stage of s, qn side next to s} 760 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNS2P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=ns}
C {lab_pin.sym} 1020 260 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 1060 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {pd side of the stack} 1020 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPB2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=qi}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {output stage of sb = nand(qi, not pd), as for s} -20 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MPBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=sb}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vdd}
T {holds sb high in power-down} 240 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MNB2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=qi}
C {lab_pin.sym} 540 550 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vss}
T {output stage of sb} 500 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MNB2P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 800 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vss}
T {pd side of the stack} 760 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1060 550 0 0 {name=l59 lab=pdb}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vdd}
T {pd inverter} 1020 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=pdb}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {pd inverter} -20 825 0 0 0.12 0.12 {}
T {Junction areas are left at zero, so the kit sg13_lv subcircuit computes them from w and ng.} -400 1300 0 0 0.15 0.15 {}
T {A cross-coupled latch set and reset by NMOS alone, with no reset of its own. One-hot ring outputs never raise set and reset together.} -400 1330 0 0 0.15 0.15 {}
T {Latch p is set by q(p-1) and reset by q(p+2), and its outputs must settle after e_p ends the window before and before e_p opens the next. At the slow corner the edge path takes about 375 ps from the clk edge, so the latch must take well under that: each output is one NAND from a latch node, and every edge passes at most three transitions. A NOR latch of 1u devices took about 600 ps, and a latch of 2u and 1u devices with two buffers took about 400 ps, which let one mismatch sample at slow open a phase late.} -400 1360 0 0 0.15 0.15 {}
T {In power-down both s and sb are forced high, so every last stage has both series PMOS off. With one of them on, the PMOS on e was the only device off between vdd and a grounded phase, and the six last stages leaked about 0.2 uA at the fast corner.} -400 1390 0 0 0.15 0.15 {}
