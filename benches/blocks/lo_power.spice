Clock generator on the squarer clock at one available LO power
.include ../../spice/hamlet_fold_analog.spice
.include ../../spice/hf_clockgen.spice
.include ../stimulus.spice

* LO at 6 flo with lo_dbm available from 50 ohm; pd_until past tstop keeps the macro in power-down
.param flo=7e8 lo_dbm=0 pd_until=0.5n
.param emf={sqrt(0.4*pwr(10, lo_dbm/10))}
.param tclk={1/(6*flo)}

* Release the ring about when the sequencer does at f_LO 0.7 GHz, because the squarer's duty, and with it
* the ring clock's high time, settles over tens of ns, and at the slow corner the ring follows it
.param trelease=36n
.param tstop={trelease + 5n + 16*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* controls through kit cells
xpd pd vddb pd_release t_release={pd_until}
xpre_en pre_en vddb 0 sg13g2_tiehi
vrelease release 0 pwl(0 0 {trelease} 0 {trelease+30p} {vdd})
xrelease cnt_rst_n release vddb 0 sg13g2_buf_1

* LO source
vlo lo_source 0 sin(0 {emf} {6*flo})
rlo lo_source lo_in 50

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

* Go straight to gmin stepping, as the clock generator bench does
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save v(clk) v(xsq.in) v(xcg.clk_ring) v(xcg.q1) v(xcg.q2) v(xcg.q3) v(xcg.q4) v(xcg.q5) v(xcg.q6)
echo "lo_power: transient to $&tstop s"
tran 1p $&tstop 0 2.5p

* clk levels and high time, and the squarer input's excursion, over the last eight clk periods
let half = supply/2
let tw = tstop - 8*tclk
meas tran clk_min min v(clk) from=$&tw to=$&tstop
meas tran clk_max max v(clk) from=$&tw to=$&tstop
meas tran input_trough min v(xsq.in) from=$&tw to=$&tstop
meas tran input_peak max v(xsq.in) from=$&tw to=$&tstop
let clk_low_pct = 100*clk_min/supply
let clk_top_pct = 100*clk_max/supply
let input_trough_mv = 1000*input_trough
let input_over_vdd_mv = 1000*(input_peak - supply)
print clk_low_pct clk_top_pct input_trough_mv input_over_vdd_mv
if clk_max gt half
  meas tran clk_up when v(clk)=$&half rise=1 td=$&tw
  meas tran clk_down when v(clk)=$&half fall=1 td=$&clk_up
  let clk_high_pct = 100*(clk_down - clk_up)/tclk
  print clk_high_pct
else
  echo "lo_power: clk stays below vdd/2"
end

* ring table for scripts/ring_check.tcl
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
echo "vdd $&supply" > params.txt
.endc
.end
