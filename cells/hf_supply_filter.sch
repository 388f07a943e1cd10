v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vdd_clk}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF w=30.0e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vdd_clk}
T {about 20 ohm: the edge drivers, steering latches and last stages draw about 2.3 mA at tt, so vdd_clk sits 45 mV below vdd. At 100 ohm it sat 140 mV low at the slow corner and no phase reached 0.9 vdd. Only leakage flows in power-down, so the filter draws nothing there} 20 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CF1 model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=vdd_clk}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
T {four 5 pF units make 20 pF, a 0.4 ns pole with RF that takes the fastest part of a 200 ps supply edge off the switch gates, and the cap supplies the drivers' edge currents} 20 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CF2 model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l5 lab=vdd_clk}
C {lab_pin.sym} 300 230 0 0 {name=l6 lab=vss}
T {unit of CF1} 320 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CF3 model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l7 lab=vdd_clk}
C {lab_pin.sym} 600 230 0 0 {name=l8 lab=vss}
T {unit of CF1} 620 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CF4 model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l9 lab=vdd_clk}
C {lab_pin.sym} 900 230 0 0 {name=l10 lab=vss}
T {unit of CF1} 920 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l11 lab=vdd_clk}
C {lab_pin.sym} 0 430 0 0 {name=l12 lab=vss}
T {route to the edge drivers, the latches and the last stages} 20 390 0 0 0.15 0.15 {}
