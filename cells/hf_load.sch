v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=drain_p}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=drain_n}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=2e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=drain_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {280 ohm: 3 x 0.3 mA keeps the output common mode near 0.25 V, the headroom limit of the PMOS pairs at the fast corner and 85 C} 20 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RN w=2e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=drain_n}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
T {matched to RP} 320 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CP model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=drain_p}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=vss}
T {0.2 pF to vss: keeps some common-mode filtering of the clock feedthrough; capacitance to vss counts half as much as across for differential signals} 20 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CN model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=drain_n}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=vss}
T {matched to CP} 320 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CD model=cap_cmim w=22.36e-6 l=22.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l9 lab=drain_p}
C {lab_pin.sym} 600 230 0 0 {name=l10 lab=drain_n}
T {0.75 pF across the drains counts twice for differential signals and sets the first pole with RP, RN and the drains of the three pairs} 620 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RSP w=2e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l11 lab=drain_p}
C {lab_pin.sym} 0 430 0 0 {name=l12 lab=outp}
T {400 ohm in series with each output, the second real pole with CO. No DC flows, so the output common mode is that of the drains; with the next stage's 20 kohm it costs 0.3 dB of gain} 20 390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RSN w=2e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l13 lab=drain_n}
C {lab_pin.sym} 300 430 0 0 {name=l14 lab=outn}
T {matched to RSP} 320 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CO model=cap_cmim w=19.15e-6 l=19.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 600 430 0 0 {name=l16 lab=outn}
T {0.55 pF across the outputs: second pole. With CD this gives 151, 131 and 179 MHz at tt, slow and fast, and 32 dB of differential rejection at 3 f_LO of 0.7 GHz} 620 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=drain_p}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=vss}
T {drain route to the three transconductors} 920 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=drain_n}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
T {matched to CWP} 1220 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 900 430 0 0 {name=l22 lab=vss}
T {output route to the pins} 920 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1200 430 0 0 {name=l24 lab=vss}
T {matched to CWOP} 1220 390 0 0 0.15 0.15 {}
