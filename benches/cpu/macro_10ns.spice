Whole macro, 10 ns at 1 ps steps
.include ../../spice/hf_clockgen.spice
.include ../../spice/hamlet_fold_analog.spice
.include ../../spice/hf_sequencer.spice
.include ../../spice/hamlet_fold.spice
.include ../stimulus.spice

.param flo=7e8
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xpd pd pd_source vdd 0 sg13g2_buf_1
xref ibias bias_reference initial=0 delay=1n rise=4n
xrf rf_in rf_port freq={15*flo + flo/20}
xlo lo_in lo_port flo={flo}
xnext out_p out_n next_stage
xdut rf_in lo_in out_p out_n ibias pd ready vdd 0 hamlet_fold

* Path capacitors at the switch node's DC
.ic v(xdut.xanalog.bb1)=0 v(xdut.xanalog.bb2)=0 v(xdut.xanalog.bb3)=0 v(xdut.xanalog.bb4)=0 v(xdut.xanalog.bb5)=0 v(xdut.xanalog.bb6)=0

* Squarer input, held by leakage alone in power-down: start the operating point at mid-rail
.nodeset v(xdut.xanalog.xsquarer.in)={vdd/2} v(xdut.xanalog.xsquarer.fb)={vdd/2}
* Clock-driver supply and transconductor wells, behind their filters: start them at vdd
.nodeset v(xdut.xanalog.vdd_clk)={vdd} v(xdut.xanalog.xgm_a.nwell)={vdd} v(xdut.xanalog.xgm_b.nwell)={vdd} v(xdut.xanalog.xgm_c.nwell)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.xanalog.clk)
tran 1p 10n 0 1p
rusage
meas tran clk_pp pp v(xdut.xanalog.clk) from=8n to=10n
.endc
.end
