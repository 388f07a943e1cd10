Supply ripple at the output
.include ../spice/hamlet_fold_analog.spice
.include ../spice/hf_clockgen.spice
.include stimulus.spice

* 20 mV pp square ripple at 100 MHz with 200 ps edges, on or off by the parameter ripple, centred
* on the corner's supply: from tstart it swings from vdd + 10 mV to vdd - 10 mV and back, so it falls
* twice through the window. The supply is the same in both runs until tstart, so the counter starts
* on the same clk edge in both.
.param flo=7e8
.param ripple=0
.param trelease=3n tstart=15n tstop=35n
.csparam tstop=tstop
.csparam tstart=tstart
.csparam vdd=vdd
.csparam flo=flo

vdd vdd vcentre pulse({vdd} {vdd + 0.02*ripple} {tstart} 200p 200p 4.8n 10n)
vcentre vcentre 0 pwl(0 0 {tstart} 0 {tstart + 200p} {-0.01*ripple})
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
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out_p) v(out_n) v(xdut.xclockgen.clk_ring)
+ v(xdut.xclockgen.q1) v(xdut.xclockgen.q2) v(xdut.xclockgen.q3) v(xdut.xclockgen.q4) v(xdut.xclockgen.q5) v(xdut.xclockgen.q6)
+ v(xdut.xclockgen.w1) v(xdut.xclockgen.w2) v(xdut.xclockgen.w3)

* Run without ripple, then with it
tran 2p $&tstop 0 5p
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
wrdata quiet.txt vout
alterparam ripple=1
reset
tran 2p $&tstop 0 5p
* The two rings' states in the rippled run, for the one-token check
wrdata rings.txt v(xdut.xclockgen.clk_ring) v(xdut.xclockgen.q1) v(xdut.xclockgen.q2) v(xdut.xclockgen.q3)
+ v(xdut.xclockgen.q4) v(xdut.xclockgen.q5) v(xdut.xclockgen.q6)
+ v(xdut.xclockgen.w1) v(xdut.xclockgen.w2) v(xdut.xclockgen.w3)
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
wrdata rippled.txt vout
echo "tstart $&tstart" > params.txt
echo "vdd $&vdd" >> params.txt
echo "flo $&flo" >> params.txt
rusage time
.endc
.end
