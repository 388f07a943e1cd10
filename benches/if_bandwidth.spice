Baseband chain bandwidth

* Supply and bias, the 50 uA reference pushed in from the radio's supply
vdd vdd 0 {vdd}
xbias_en bias_en vdd 0 sg13g2_tiehi
iref 0 ibias dc 50u
rref ibias 0 10meg
cref ibias 0 0.2p
xbias ibias bias_en pbias vdd 0 hf_bias

* Baseband drive: odd paths in phase, even paths in antiphase, as the 15th harmonic leaves them
* Each path is the time-averaged source and switch resistance into its own path capacitor.
vsig_p sig_p 0 dc 0 ac 0.5
vsig_n sig_n 0 dc 0 ac -0.5
rpath1 sig_p bb1 100
rpath3 sig_p bb3 100
rpath5 sig_p bb5 100
rpath2 sig_n bb2 100
rpath4 sig_n bb4 100
rpath6 sig_n bb6 100
xcpath1 bb1 0 cap_cmim w=8.16e-6 l=8.16e-6 m=4
xcpath2 bb2 0 cap_cmim w=8.16e-6 l=8.16e-6 m=4
xcpath3 bb3 0 cap_cmim w=8.16e-6 l=8.16e-6 m=4
xcpath4 bb4 0 cap_cmim w=8.16e-6 l=8.16e-6 m=4
xcpath5 bb5 0 cap_cmim w=8.16e-6 l=8.16e-6 m=4
xcpath6 bb6 0 cap_cmim w=8.16e-6 l=8.16e-6 m=4

* Transconductors and the shared load, paired as in the analog top
xgm_a bb1 bb4 pbias drain_p drain_n vdd 0 hf_gm
xgm_b bb3 bb6 pbias drain_p drain_n vdd 0 hf_gm
xgm_c bb5 bb2 pbias drain_p drain_n vdd 0 hf_gm
xload drain_p drain_n out_p out_n 0 hf_load

* Next stage
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k

.control
set num_threads=1
save v(bb1) v(bb2) v(out_p) v(out_n) v(drain_p) v(drain_n)

* Gain from the differential path voltage to the differential output
ac dec 100 1e6 10e9
echo "if_bandwidth: ac done"
let vin = v(bb1) - v(bb2)
let gain = (v(out_p) - v(out_n))/vin
let gain_db = db(gain)

* -3 dB point against the gain at 1 MHz, well below the IF
meas ac gain_lf_db find gain_db at=1e6
meas ac gain_if_db find gain_db at=35e6
meas ac gain_100mhz_db find gain_db at=100e6
let level = gain_lf_db - 3
meas ac bandwidth_hz when gain_db=$&level fall=1
let bandwidth_mhz = bandwidth_hz/1e6
print bandwidth_mhz

* Output common mode, which sets the pairs' headroom
op
let output_cm_mv = 1e3*(v(out_p) + v(out_n))/2
print output_cm_mv
.endc
.end
