Phase gap and phase top after release, rings started from all zeros
.include ../spice/hamlet_fold_analog.spice
.include ../spice/hf_clockgen.spice
.include stimulus.spice

.param flo=7e8
.param trelease=3n tsettle=9n
.param tstop={tsettle + 3/flo}
.csparam flo=flo
.csparam tstop=tstop
.csparam tsettle=tsettle
.csparam vdd=vdd

* Supply and controls from kit cells; the counter reset is released after clk starts
vdd vdd 0 {vdd}
xpd pd vdd pd_release
xbias_en bias_en vdd 0 sg13g2_tiehi
xpre_en pre_en vdd 0 sg13g2_tielo
vrelease release 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
xrelease cnt_rst_n release vdd 0 sg13g2_buf_1

* RF port terminated, no tone
xrf rf_in rf_port emf=0

* LO at 6 f_LO
xlo lo_in lo_port flo={flo}

* Bias reference
xref ibias bias_reference

* Next stage
xnext out_p out_n next_stage

xdut rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd 0 hamlet_fold_analog

* Both rings from all zeros; the hold sets 100000 and 100 before the release
.ic v(xdut.xclockgen.q1)=0 v(xdut.xclockgen.qb1)={vdd}
.ic v(xdut.xclockgen.q2)=0 v(xdut.xclockgen.qb2)={vdd}
.ic v(xdut.xclockgen.q3)=0 v(xdut.xclockgen.qb3)={vdd}
.ic v(xdut.xclockgen.q4)=0 v(xdut.xclockgen.qb4)={vdd}
.ic v(xdut.xclockgen.q5)=0 v(xdut.xclockgen.qb5)={vdd}
.ic v(xdut.xclockgen.q6)=0 v(xdut.xclockgen.qb6)={vdd}
.ic v(xdut.xclockgen.w1)=0 v(xdut.xclockgen.wb1)={vdd}
.ic v(xdut.xclockgen.w2)=0 v(xdut.xclockgen.wb2)={vdd}
.ic v(xdut.xclockgen.w3)=0 v(xdut.xclockgen.wb3)={vdd}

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
save v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3) v(xdut.xcore.ph4) v(xdut.xcore.ph5) v(xdut.xcore.ph6)
tran 1p $&tstop 0 2.5p
linearize
let ph1 = v(xdut.xcore.ph1)
let ph2 = v(xdut.xcore.ph2)
let ph3 = v(xdut.xcore.ph3)
let ph4 = v(xdut.xcore.ph4)
let ph5 = v(xdut.xcore.ph5)
let ph6 = v(xdut.xcore.ph6)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata phases.txt ph1 ph2 ph3 ph4 ph5 ph6
echo "vdd $&vdd" > params.txt
echo "tsettle $&tsettle" >> params.txt
rusage time
.endc
.end
