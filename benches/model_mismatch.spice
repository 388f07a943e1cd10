Clock path, path capacitors and transconductors under one mismatch sample
.include ../spice/hamlet_fold_analog.spice
.include ../spice/hf_clockgen.spice
.include stimulus.spice

* Counter released at 3 ns, edges taken over the last two of eight LO periods
* At the slow corner the squarer reaches full swing only about 3.5 ns after power-down ends,
* and its high time drifts for several nanoseconds more. The edges are taken about 14 ns in,
* to keep the 36 samples inside the CI time. In the slow samples' waveforms of a 20 ns run,
* the pair contrast at 14 ns was within 0.07 ps of that at 20 ns.
.param flo=7e8
.param trelease=3n settle=6 periods=2
.param icharge=100u
.param tstop={trelease + (settle + periods)/flo}
.csparam flo=flo
.csparam icharge=icharge
.csparam tstop=tstop
.csparam periods=periods
.csparam vdd=vdd

* Supply and controls from kit cells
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

* Bias reference and next stage
xref ibias bias_reference
xnext out_p out_n next_stage

xdut rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd 0 hamlet_fold_analog

* Charge into every path node in power-down, with the switches off, and out again
* The sources reach the analog top's own nets by their flattened names.
ipath1 0 xdut.bb1 pwl(0 0 50p 0 60p {icharge} 200p {icharge} 210p {-icharge} 350p {-icharge} 360p 0)
ipath2 0 xdut.bb2 pwl(0 0 50p 0 60p {icharge} 200p {icharge} 210p {-icharge} 350p {-icharge} 360p 0)
ipath3 0 xdut.bb3 pwl(0 0 50p 0 60p {icharge} 200p {icharge} 210p {-icharge} 350p {-icharge} 360p 0)
ipath4 0 xdut.bb4 pwl(0 0 50p 0 60p {icharge} 200p {icharge} 210p {-icharge} 350p {-icharge} 360p 0)
ipath5 0 xdut.bb5 pwl(0 0 50p 0 60p {icharge} 200p {icharge} 210p {-icharge} 350p {-icharge} 360p 0)
ipath6 0 xdut.bb6 pwl(0 0 50p 0 60p {icharge} 200p {icharge} 210p {-icharge} 350p {-icharge} 360p 0)

* Both rings at one-hot, as the hold sets them before the release
.ic v(xdut.xclockgen.q1)={vdd} v(xdut.xclockgen.qb1)=0
.ic v(xdut.xclockgen.q2)=0 v(xdut.xclockgen.qb2)={vdd}
.ic v(xdut.xclockgen.q3)=0 v(xdut.xclockgen.qb3)={vdd}
.ic v(xdut.xclockgen.q4)=0 v(xdut.xclockgen.qb4)={vdd}
.ic v(xdut.xclockgen.q5)=0 v(xdut.xclockgen.qb5)={vdd}
.ic v(xdut.xclockgen.q6)=0 v(xdut.xclockgen.qb6)={vdd}
.ic v(xdut.xclockgen.w1)={vdd} v(xdut.xclockgen.wb1)=0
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
option numdgt=10

* Stop in power-down, where the tails are on and the paths are back at 0 V
stop when time gt 4e-10

* Save the path nodes and the clock path's edges
save v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4) v(xdut.bb5) v(xdut.bb6)
save v(xdut.xclockgen.clk_ring) v(xdut.xclockgen.w1) v(xdut.xclockgen.w2) v(xdut.xclockgen.w3)
save v(xdut.e1) v(xdut.e2) v(xdut.e3)
save v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3) v(xdut.xcore.ph4) v(xdut.xcore.ph5) v(xdut.xcore.ph6)
tran 1p $&tstop 0 2.5p

* Read the transconductances at the stop, then go on
let gm_a = (@n.xdut.xgm_a.xm1.nsg13_lv_pmos[gm] + @n.xdut.xgm_a.xm2.nsg13_lv_pmos[gm])/2
let gm_b = (@n.xdut.xgm_b.xm1.nsg13_lv_pmos[gm] + @n.xdut.xgm_b.xm2.nsg13_lv_pmos[gm])/2
let gm_c = (@n.xdut.xgm_c.xm1.nsg13_lv_pmos[gm] + @n.xdut.xgm_c.xm2.nsg13_lv_pmos[gm])/2
echo "gm_a $&gm_a" > values.txt
echo "gm_b $&gm_b" >> values.txt
echo "gm_c $&gm_c" >> values.txt

* Read each pair's tail current at the same stop
let tail_a = abs(@n.xdut.xgm_a.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgm_a.xm2.nsg13_lv_pmos[ids])
let tail_b = abs(@n.xdut.xgm_b.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgm_b.xm2.nsg13_lv_pmos[ids])
let tail_c = abs(@n.xdut.xgm_c.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgm_c.xm2.nsg13_lv_pmos[ids])
echo "tail_a $&tail_a" >> values.txt
echo "tail_b $&tail_b" >> values.txt
echo "tail_c $&tail_c" >> values.txt
let stopped = time[length(time) - 1]
echo "gm_time $&stopped" >> values.txt
* The stop stays armed after it fires, so delete it before resuming.
delete all
resume


* Divide the charge put in by 205 ps by each path's voltage then
let charge = icharge*147.5e-12
foreach path 1 2 3 4 5 6
  meas tran peak$path find v(xdut.bb$path) at=205e-12
  let cpath = charge/peak$path
  echo "cap$path $&cpath" >> values.txt
end

* Write the edges for the script
let clk_ring = v(xdut.xclockgen.clk_ring)
let w1 = v(xdut.xclockgen.w1)
let w2 = v(xdut.xclockgen.w2)
let w3 = v(xdut.xclockgen.w3)
let e1 = v(xdut.e1)
let e2 = v(xdut.e2)
let e3 = v(xdut.e3)
let ph1 = v(xdut.xcore.ph1)
let ph2 = v(xdut.xcore.ph2)
let ph3 = v(xdut.xcore.ph3)
let ph4 = v(xdut.xcore.ph4)
let ph5 = v(xdut.xcore.ph5)
let ph6 = v(xdut.xcore.ph6)
set wr_singlescale
set wr_vecnames
wrdata edges.txt clk_ring w1 w2 w3 e1 e2 e3 ph1 ph2 ph3 ph4 ph5 ph6
echo "vdd $&vdd" > params.txt
echo "flo $&flo" >> params.txt
echo "tstop $&tstop" >> params.txt
echo "periods $&periods" >> params.txt
rusage time
.endc
.end
