v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=bias_en}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=pbias}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vss}
T {Junction areas: the kit's sg13_lv subcircuit computes as, ad, ps and pd from w and ng when they are left at zero.} -600 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input diode, long L for a stable ratio over the supply range} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {1:1 copy of the 50 uA reference into the PMOS diode} 240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
T {bias unit: each tail is 12 of these, 0.6 mA; 4 um keeps pbias high enough that the tails stay saturated} 240 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} -180 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -220 100 0 0 {name=l15 lab=bias_off}
C {lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
T {power-down: holds the NMOS diode off and sinks any reference current} -160 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=bias_en}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
T {power-down: pulls pbias to vdd so every tail is off} 440 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -180 -270 0 0 {name=l22 lab=bias_off}
C {lab_pin.sym} -220 -300 0 0 {name=l23 lab=bias_en}
C {lab_pin.sym} -180 -300 0 0 {name=l24 lab=vdd}
T {inverts bias_en} -160 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l25 lab=bias_off}
C {lab_pin.sym} -180 -170 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -220 -200 0 0 {name=l27 lab=bias_en}
C {lab_pin.sym} -180 -200 0 0 {name=l28 lab=vss}
T {MP2 gate: bias_en itself, low turns it on} 400 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CWP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 600 -170 0 0 {name=l30 lab=vss}
T {pbias route to the three tails} 620 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 600 30 0 0 {name=l32 lab=vss}
T {reference pin route} 620 -10 0 0 0.15 0.15 {}
