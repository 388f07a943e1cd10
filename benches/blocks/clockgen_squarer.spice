Clock generator on the squarer clock, released at an offset
.include ../../spice/hamlet_fold_analog.spice
.include ../../spice/hf_clockgen.spice
.include ../stimulus.spice

* LO at 6 flo; the release lands offset*T after a whole number of clk periods
.param flo=7e8 offset=0
.param tclk={1/(6*flo)}
.param trelease={3n + offset*tclk}
.param tstop={trelease + 5n + 16*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* controls through kit cells
xpd pd vddb pd_release
xpre_en pre_en vddb 0 sg13g2_tiehi
vrelease release 0 pwl(0 0 {trelease} 0 {trelease+30p} {vdd})
xrelease cnt_rst_n release vddb 0 sg13g2_buf_1

* LO at 6 f_LO
xlo lo_in lo_port flo={flo}

* clock path into the core, switches loaded by the match
xsq lo_in pd clk vdd 0 hf_squarer
xcg clk pd cnt_rst_n pre_en e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 seq_clk vdd vdd 0 hf_clockgen
xcore sw e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 bb1 bb2 bb3 bb4 bb5 bb6 vdd 0 hf_core
xmatch rf_in sw 0 hf_match
rrf rf_in 0 50

* transconductor gates on the paths
cb1 bb1 0 0.2p
cb2 bb2 0 0.2p
cb3 bb3 0 0.2p
cb4 bb4 0 0.2p
cb5 bb5 0 0.2p
cb6 bb6 0 0.2p

* Squarer input, held by leakage alone in power-down: start the operating point at mid-rail
.nodeset v(xsq.in)={vdd/2} v(xsq.fb)={vdd/2}

* Go straight to gmin stepping: the plain Newton solve of the whole circuit ended in NaN
* on every node at ss for some phase driver sizes, and gmin stepping then failed from there
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save v(clk) v(xcg.clk_ring) v(xcg.q1) v(xcg.q2) v(xcg.q3) v(xcg.q4) v(xcg.q5) v(xcg.q6) i(vdd)
echo "clockgen_squarer: transient to $&tstop s"
tran 1p $&tstop 0 2.5p

* clk high time over the last eight periods
let half = vdd/2
let tw = tstop - 8*tclk
meas tran clk_up when v(clk)=$&half rise=1 td=$&tw
meas tran clk_down when v(clk)=$&half fall=1 td=$&clk_up
let clk_high_pct = 100*(clk_down - clk_up)/tclk
meas tran ring_up when v(xcg.clk_ring)=$&half rise=1 td=$&tw
meas tran ring_down when v(xcg.clk_ring)=$&half fall=1 td=$&ring_up
let ring_high_pct = 100*(ring_down - ring_up)/tclk
meas tran supply avg i(vdd) from=$&tw to=$&tstop
let clock_path_power_mw = -supply*vdd*1e3
print clk_high_pct ring_high_pct clock_path_power_mw

linearize v(clk) v(xcg.clk_ring) v(xcg.q1) v(xcg.q2) v(xcg.q3) v(xcg.q4) v(xcg.q5) v(xcg.q6)
let clk_ring = v(xcg.clk_ring)
let q1 = v(xcg.q1)
let q2 = v(xcg.q2)
let q3 = v(xcg.q3)
let q4 = v(xcg.q4)
let q5 = v(xcg.q5)
let q6 = v(xcg.q6)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ring.txt clk_ring q1 q2 q3 q4 q5 q6 clk
echo "vdd $&vdd" > params.txt
.endc
.end
