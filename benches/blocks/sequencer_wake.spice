Sequencer wake-up from pd
.include ../../../spice/hf_sequencer.spice

* Supply
vsupply vdd 0 {vdd}

* seq_clk at 525 MHz from 6 ns, gated by pre_en as the prescaler's forced enable
vclock clock_source 0 pulse(0 {vdd} 6n 30p 30p 922p 1.905n)
xclock clock clock_source vdd 0 sg13g2_buf_1
xgate seq_clk clock pre_en vdd 0 sg13g2_lgcp_1

* pd ramps low at 5 ns and high again at 42 ns
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 42n 0 42.05n {vdd})
xpd pd pd_source vdd 0 sg13g2_buf_1

xsequencer seq_clk pd bias_en cnt_rst_n pre_en ready vdd 0 hf_sequencer

* Output loads
xbias_load bias_load bias_en vdd 0 sg13g2_inv_4
xrelease_load release_load cnt_rst_n vdd 0 sg13g2_inv_4
xready_load ready_load ready vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.csparam supply={vdd}
.save v(seq_clk) v(pd) v(bias_en) v(cnt_rst_n) v(pre_en) v(ready)

.control
set num_threads=1
tran 5p 45n

* Crossings at half supply
let half = supply / 2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran clock_first when v(seq_clk)=$&half rise=1
meas tran clock_18 when v(seq_clk)=$&half rise=18
meas tran clock_19 when v(seq_clk)=$&half rise=19
meas tran bias_rise when v(bias_en)=$&half rise=1
meas tran release_rise when v(cnt_rst_n)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran enable_fall when v(pre_en)=$&half fall=1
meas tran pd_rise when v(pd)=$&half rise=1
meas tran bias_fall when v(bias_en)=$&half fall=1
meas tran release_fall when v(cnt_rst_n)=$&half fall=1
meas tran ready_fall when v(ready)=$&half fall=1
meas tran enable_rise when v(pre_en)=$&half rise=1

* Times in ns, edge numbers and the seq_clk gap after done
let period = 1.905e-9
let pd_fall_ns = pd_fall * 1e9
let bias_en_ns = bias_rise * 1e9
let cnt_rst_n_ns = release_rise * 1e9
let ready_ns = ready_rise * 1e9
let pre_en_fall_ns = enable_fall * 1e9
let bias_en_edge = 1 + floor((bias_rise - clock_first) / period)
let ready_edge = 1 + floor((ready_rise - clock_first) / period)
let seq_clk_gap_ns = (clock_19 - clock_18) * 1e9
let ready_after_pd_ns = (ready_rise - pd_fall) * 1e9
print pd_fall_ns bias_en_ns cnt_rst_n_ns ready_ns pre_en_fall_ns
print bias_en_edge ready_edge seq_clk_gap_ns ready_after_pd_ns

* Reset delays from pd in ps
let bias_en_reset_ps = (bias_fall - pd_rise) * 1e12
let cnt_rst_n_reset_ps = (release_fall - pd_rise) * 1e12
let ready_reset_ps = (ready_fall - pd_rise) * 1e12
let pre_en_reset_ps = (enable_rise - pd_rise) * 1e12
print bias_en_reset_ps cnt_rst_n_reset_ps ready_reset_ps pre_en_reset_ps
.endc
.end
