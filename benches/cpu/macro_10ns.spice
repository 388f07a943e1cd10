Whole macro, 10 ns at 1 ps steps
.include ../../../spice/hf_clockgen.spice
.include ../../../spice/hamlet_fold_analog.spice
.include ../../../spice/hf_sequencer.spice
.include ../../../spice/hamlet_fold.spice

.param flo=7e8
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xpd pd pd_source vdd 0 sg13g2_buf_1
iref 0 ibias pwl(0 0 1n 0 5n 50u)
rref ibias 0 10meg
vrf rf_source 0 sin(0 6.325m {15*flo + flo/20})
rrf rf_source rf_in 50
vlo lo_source 0 sin(0 0.6325 {6*flo})
rlo lo_source lo_in 50
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k
xdut rf_in lo_in out_p out_n ibias pd ready vdd 0 hamlet_fold

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.xanalog.clk)
tran 1p 10n 0 1p
rusage
meas tran clk_pp pp v(xdut.xanalog.clk) from=8n to=10n
.endc
.end
