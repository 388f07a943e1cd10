v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=2e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {280 ohm: 3 x 0.3 mA keeps the output common mode near 0.25 V} 20 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RN w=2e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
T {matched to RP} 320 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=vss}
T {1.0 pF to vss: common-mode filtering of the clock feedthrough} 20 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=vss}
T {matched to CP} 320 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {output route to the three transconductors} 620 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=vss}
T {matched to CWP} 920 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CD model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 600 230 0 0 {name=l14 lab=outn}
T {5.4 pF across the outputs counts twice for differential signals: with 280 ohm per side the differential pole sits near 50 MHz, which holds the 3 f_LO clock feedthrough and the response to supply edges below the ripple limit and costs about 1.7 dB at a 35 MHz IF} 620 190 0 0 0.15 0.15 {}
