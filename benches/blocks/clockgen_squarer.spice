Ring counter on the squarer clock
.include ../../spice/hf_clockgen.spice
.param flo=7e8
.csparam supply={vdd}
vdd vdd 0 {vdd}

* control inputs through kit cells
xpd pd vdd 0 sg13g2_tielo
xpre_en pre_en vdd 0 sg13g2_tielo
vrelease release 0 pwl(0 0 3n 0 3.05n {vdd})
xrelease cnt_rst_n release vdd 0 sg13g2_buf_1

* LO from a 50 ohm source at 6 flo, 0 dBm available
vlo lo_source 0 sin(0 0.6325 {6*flo})
rlo lo_source lo_in 50

xsq lo_in pd clk vdd 0 hf_squarer
xcg clk pd cnt_rst_n pre_en phb1 phb2 phb3 phb4 phb5 phb6 seq_clk vdd vdd 0 hf_clockgen

* last phase buffers and switch gates, as placed in the core
.subckt phase_load phb vdd vss
xbp ph phb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xbn ph phb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsw vss ph vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcw ph vss cparasitic C=6f
.ends
xl1 phb1 vdd 0 phase_load
xl2 phb2 vdd 0 phase_load
xl3 phb3 vdd 0 phase_load
xl4 phb4 vdd 0 phase_load
xl5 phb5 vdd 0 phase_load
xl6 phb6 vdd 0 phase_load

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(clk) v(xcg.q1) v(xcg.q2) v(xcg.q3) v(xcg.q4) v(xcg.q5) v(xcg.q6) i(vdd)
echo "clockgen_squarer: transient to 11 ns"
tran 1p 11n 0 2.5p
meas tran clock_path_current avg i(vdd) from=6n to=11n
let clock_path_power_mw = -clock_path_current*supply*1e3
print clock_path_power_mw
linearize
set wr_singlescale
wrdata ring.txt v(clk) v(xcg.q1) v(xcg.q2) v(xcg.q3) v(xcg.q4) v(xcg.q5) v(xcg.q6)
.endc
.end
