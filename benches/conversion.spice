Conversion gain and active power
.include ../spice/hamlet_fold_analog.spice
.include ../spice/hf_clockgen.spice
.include stimulus.spice

* Frequency plan: one IF period holds 20 LO periods and 301 RF periods
.param flo=7e8
.param fif={flo/20} frf={15*flo + flo/20}
.param trelease=3n tsettle=20n
.param tstop={trelease + tsettle + 20/flo}
.csparam flo=flo
.csparam tstop=tstop
.csparam vdd=vdd

* Supply and controls from kit cells
vdd vdd 0 {vdd}
xpd pd vdd pd_release
xbias_en bias_en vdd 0 sg13g2_tiehi
xpre_en pre_en vdd 0 sg13g2_tielo
vrelease release 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
xrelease cnt_rst_n release vdd 0 sg13g2_buf_1

* RF port, -40 dBm available
xrf rf_in rf_port freq={frf}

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

* Go straight to gmin stepping: the plain Newton solve of the whole circuit ended in NaN
* on every node at ss for some phase driver sizes, and gmin stepping then failed from there
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save v(rf_in) v(out_p) v(out_n) i(vdd)
tran 1p $&tstop 0 2.5p
let tstart = tstop - 20/flo
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let power_mw = -1e3*idd*vdd
print power_mw
linearize v(rf_in) v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata conversion.txt v(rf_in) vout
echo "flo $&flo" > params.txt
rusage time
.endc
.end
