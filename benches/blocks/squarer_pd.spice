Squarer power-down current with the LO applied
.param flo6=4.8e9

* supplies, pd high throughout
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 {vdd}

* LO source, 0 dBm available into 50 ohm
vlo src 0 sin(0 0.632 {flo6})
rlo src lo_in 50

* clock generator load, estimated
xsq lo_in pd clk vdd vss hf_squarer
xload clk 0 cparasitic C=90f

* start every internal node at mid-rail, so a node that pd leaves floating shows as current
.ic v(xsq.in)={vdd/2} v(xsq.out1)={vdd/2} v(xsq.out2)={vdd/2} v(clk)={vdd/2} v(xsq.hv)={vdd/2} v(xsq.fb)={vdd/2}

.option method=gear reltol=1e-4
.save v(clk) i(vdd)

.control
set num_threads=1
tran 0.25p 10n uic
echo "squarer_pd: transient done"

* average over 24 LO periods (5 ns) after the nodes have settled; the clamp carries
* about 2.5 mA of LO current, so a 1 ps step leaves a few hundred nA of error in the average
meas tran idd avg i(vdd) from=5n to=10n
meas tran clk_max max v(clk) from=5n to=10n
let pd_current_na = -idd*1e9
print pd_current_na
.endc
.end
