Ring counter in the analog top at f_LO 0.8 GHz
.include ../../spice/hamlet_fold_analog.spice
.include ../../spice/hf_clockgen.spice
.param flo=8e8
vdd vdd 0 {vdd}
xpd pd vdd 0 sg13g2_tielo
xbias_en bias_en vdd 0 sg13g2_tiehi
xpre_en pre_en vdd 0 sg13g2_tielo
vrelease release 0 pwl(0 0 3n 0 3.05n {vdd})
xrelease cnt_rst_n release vdd 0 sg13g2_buf_1
rrf rf_in 0 50
vlo lo_source 0 sin(0 0.6325 {6*flo})
rlo lo_source lo_in 50
iref 0 ibias dc 50u
rref ibias 0 10meg
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k
xdut rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd 0 hamlet_fold_analog
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(xdut.clk) v(xdut.xclockgen.q1) v(xdut.xclockgen.q2) v(xdut.xclockgen.q3) v(xdut.xclockgen.q4) v(xdut.xclockgen.q5) v(xdut.xclockgen.q6)
tran 1p 9n 0 2.5p
linearize
set wr_singlescale
wrdata ring.txt v(xdut.clk) v(xdut.xclockgen.q1) v(xdut.xclockgen.q2) v(xdut.xclockgen.q3) v(xdut.xclockgen.q4) v(xdut.xclockgen.q5) v(xdut.xclockgen.q6)
.endc
.end
