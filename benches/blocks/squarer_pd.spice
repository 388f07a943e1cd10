Squarer power-down current with the LO applied
.param flo6=4.8e9

* supplies, pd high throughout
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 {vdd}
.csparam vdd=vdd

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

* start every internal node at mid-rail, so a node that pd leaves floating shows as current
.ic v(xsq.in)={vdd/2} v(xsq.out1)={vdd/2} v(xsq.out2)={vdd/2} v(clk)={vdd/2} v(xsq.hv)={vdd/2} v(xsq.fb)={vdd/2}
+ v(xsq.xn)={vdd/2} v(xsq.xp)={vdd/2} v(xsq.pdb)={vdd/2} v(stand_out)={vdd/2}

.option method=gear reltol=1e-4
.save v(clk) i(vdd) v(xsq.in) v(xsq.out1)

.control
set num_threads=1
tran 0.25p 10n
echo "squarer_pd: transient done"

* average over 24 LO periods (5 ns) after the nodes have settled; CXP carries about
* 1 mA of LO current into vdd, so a 1 ps step leaves a few hundred nA of error in the average
meas tran idd avg i(vdd) from=5n to=10n
meas tran clk_max max v(clk) from=5n to=10n
meas tran out1_max max v(xsq.out1) from=5n to=10n
meas tran input_peak max v(xsq.in) from=5n to=10n
meas tran input_trough min v(xsq.in) from=5n to=10n
let pd_current_na = -idd*1e9
let clk_max_mv = 1000*clk_max
let out1_max_mv = 1000*out1_max
let input_margin_mv = 1000*(vdd - input_peak)
if input_trough < vdd - input_peak
  let input_margin_mv = 1000*input_trough
end
print pd_current_na clk_max_mv out1_max_mv input_peak input_trough input_margin_mv
.endc
.end
