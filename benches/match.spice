S11 of the RF port with the clock running
.include ../spice/hamlet_fold_analog.spice
.include ../spice/hf_clockgen.spice
.include stimulus.spice

* Frequency plan as in the conversion bench, so one IF period holds whole LO and RF periods
.param flo=7e8
.param fif={flo/20} frf={15*flo + flo/20}
.param trelease=3n tsettle=6n
.param tstop={trelease + tsettle + 20/flo}
.param emf=20m
.csparam flo=flo
.csparam tstop=tstop
.csparam emf=emf
.csparam vdd=vdd

* Supply and controls from kit cells
vdd vdd 0 {vdd}
xpd pd vdd pd_release
xbias_en bias_en vdd 0 sg13g2_tiehi
xpre_en pre_en vdd 0 sg13g2_tielo
vrelease release 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
xrelease cnt_rst_n release vdd 0 sg13g2_buf_1

* RF port, -30 dBm available, with a sense source for the port current
* The tone is 10 dB above the conversion bench's to keep it well clear of the LO kickback on the port.
xrf port rf_port emf={emf} freq={frf}
vsense port rf_in 0

* LO at 6 f_LO
xlo lo_in lo_port flo={flo}

* Bias reference
xref ibias bias_reference

* Next stage
xnext out_p out_n next_stage

xdut rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd 0 hamlet_fold_analog

* Path capacitors at the switch node's DC, where the running ring holds them
.ic v(xdut.bb1)=0 v(xdut.bb2)=0 v(xdut.bb3)=0 v(xdut.bb4)=0 v(xdut.bb5)=0 v(xdut.bb6)=0

* Squarer input, held by leakage alone in power-down: start the operating point at mid-rail
.nodeset v(xdut.xsquarer.in)={vdd/2} v(xdut.xsquarer.fb)={vdd/2}
* Clock-driver supply and transconductor wells, behind their filters: start them at vdd
.nodeset v(xdut.vdd_clk)={vdd} v(xdut.xgm_a.nwell)={vdd} v(xdut.xgm_b.nwell)={vdd} v(xdut.xgm_c.nwell)={vdd}

* Go straight to gmin stepping, as in the conversion bench
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save v(rf_in) i(vsense) v(xdut.xcore.ph1)
tran 1p $&tstop 0 2.5p
linearize v(rf_in) i(vsense) v(xdut.xcore.ph1)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata match.txt v(rf_in) i(vsense) v(xdut.xcore.ph1)
echo "flo $&flo" > params.txt
echo "emf $&emf" >> params.txt
echo "z0 50" >> params.txt
echo "vdd $&vdd" >> params.txt
rusage time
.endc
.end
