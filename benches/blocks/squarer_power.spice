Squarer supply current at 4.2 GHz
.param flo6=4.2e9

* supplies, pd low from the start
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* LO source, 0 dBm available into 50 ohm
vlo src 0 sin(0 0.632 {flo6})
rlo src lo_in 50

* stand-in for the rebuilt clock path: one 8u/4u inverter into 10 fF, and 10 fF of route on clk
xsq lo_in pd clk vdd vss hf_squarer
xstand clk stand_out vdd vss squarer_stand_in
xstand_load stand_out vss cparasitic C=10f
xroute clk vss cparasitic C=10f

.subckt squarer_stand_in a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(clk) i(vdd)

.control
set num_threads=1
tran 1p 8n
echo "squarer_power: transient done"

* average over 21 LO periods (5 ns)
meas tran idd avg i(vdd) from=3n to=8n
let current_ma = -idd*1e3
print current_ma
.endc
.end
