Clock generator running from reset
.include ../../../spice/hf_clockgen.spice

* clk rate per corner: 4.8 GHz at slow, 3.6 GHz at fast, 4.2 GHz at tt
.param fclk={vdd < 1.1 ? 4.8e9 : (vdd > 1.3 ? 3.6e9 : 4.2e9)}
.param tclk={1/fclk} tstart=0.5n trelease=2.5n
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam vdd={vdd}

* supplies, the block's own separated for its power
vblock vddcg 0 {vdd}
vbench vddb 0 {vdd}

* clk from a pulse with 30 ps edges through a kit inverter (inv_8, as strong as the squarer's last stage)
vsrc clkin 0 pulse({vdd} 0 {tstart} 30p 30p {tclk/2-30p} {tclk})
xclk clk clkin vddb 0 sg13g2_inv_8

* counter reset released through a kit buffer
vrel relin 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
xrel cnt_rst_n relin vddb 0 sg13g2_buf_1

vpd pd 0 0
vpre pre_en 0 {vdd}
xcg clk pd cnt_rst_n pre_en phb1 phb2 phb3 phb4 phb5 phb6 seq_clk vddcg vddcg 0 hf_clockgen

* one-hot count of the ring outputs
bcount count 0 v=u(v(xcg.q1)-vdd/2)+u(v(xcg.q2)-vdd/2)+u(v(xcg.q3)-vdd/2)+u(v(xcg.q4)-vdd/2)+u(v(xcg.q5)-vdd/2)+u(v(xcg.q6)-vdd/2)

* rshunt gives the floating dynamic nodes a DC path: without it the cold
* operating point fails. 1 pA/V per node is far below any figure taken here.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(count) v(seq_clk) v(xcg.q1) v(xcg.q2) v(xcg.q3) v(xcg.q4) v(xcg.q5) v(xcg.q6) i(vblock)

.control
tran 1p 11n
let half = vdd/2
let tc = tclk
let fclk_ghz = 1e-9/tc
print fclk_ghz

* sample the count just before every clk edge once the ring has started
let bad = 0
let k = 20
while k < 44
  let ts = tstart + k*tc
  set at = "$&ts"
  meas tran ones find v(count) at=$at
  if ones < 0.5 | ones > 1.5
    let bad = bad + 1
  end
  let k = k + 1
end
let onehot_errors = bad
print onehot_errors

* pulse width of stages 1 and 6 in clk periods
let tw = tstart + 22*tc
set at = "$&tw"
meas tran q1_up when v(xcg.q1)=$&half rise=1 td=$at
meas tran q1_dn when v(xcg.q1)=$&half fall=1 td=$at
meas tran q1_up2 when v(xcg.q1)=$&half rise=2 td=$at
meas tran q6_up when v(xcg.q6)=$&half rise=1 td=$at
meas tran q6_dn when v(xcg.q6)=$&half fall=1 td=$at
let q1_width_cycles = (q1_dn - q1_up)/tc
if q1_dn < q1_up
  let q1_width_cycles = (q1_up2 - q1_up)/tc - (q1_up - q1_dn)/tc
end
let q6_width_cycles = (q6_dn - q6_up)/tc
let q1_period_cycles = (q1_up2 - q1_up)/tc
print q1_width_cycles q6_width_cycles q1_period_cycles

* prescaler period in clk periods
meas tran seq_up1 when v(seq_clk)=$&half rise=3
meas tran seq_up2 when v(seq_clk)=$&half rise=5
let seq_clk_cycles = (seq_up2 - seq_up1)/(2*tc)
print seq_clk_cycles

* block power while running
let tp1 = tstart + 20*tc
let tp2 = tstart + 44*tc
set from = "$&tp1"
set to = "$&tp2"
meas tran iblock avg i(vblock) from=$from to=$to
let power_mw = -1e3*iblock*vdd
print power_mw
.endc
.end
