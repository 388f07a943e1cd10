Transconductor gain and load transimpedance at the IF
.include ../stimulus.spice

.param flo=7e8
.param fif={flo/20}
.csparam fif=fif

* Supply and bias, the 50 uA reference pushed in from the radio's supply
vdd vdd 0 {vdd}
xbias_en bias_en vdd 0 sg13g2_tiehi
iref 0 ibias dc 50u
rref ibias 0 10meg
cref ibias 0 0.2p
xbias ibias bias_en pbias vdd 0 hf_bias

* Path nodes at the switch node's DC, one pair driven at a time
va_p bb1 0 dc 0 ac 0
va_n bb4 0 dc 0 ac 0
vb_p bb3 0 dc 0 ac 0
vb_n bb6 0 dc 0 ac 0
vc_p bb5 0 dc 0 ac 0
vc_n bb2 0 dc 0 ac 0

* Transconductors and the shared load, paired as in the analog top
xgm_a bb1 bb4 pbias drain_p drain_n vdd 0 hf_gm
xgm_b bb3 bb6 pbias drain_p drain_n vdd 0 hf_gm
xgm_c bb5 bb2 pbias drain_p drain_n vdd 0 hf_gm
xload drain_p drain_n out_p out_n 0 hf_load
xnext out_p out_n next_stage

* Differential test current into the load
iload_p 0 drain_p dc 0 ac 0
iload_n drain_n 0 dc 0 ac 0

.control
set num_threads=1
option numdgt=10

* Each pair's differential gain at the IF
alter va_p acmag=0.5
alter va_n acmag=-0.5
ac lin 1 $&fif $&fif
let gain_a = mag(v(out_p) - v(out_n))
print gain_a
alter va_p acmag=0
alter va_n acmag=0
alter vb_p acmag=0.5
alter vb_n acmag=-0.5
ac lin 1 $&fif $&fif
let gain_b = mag(v(out_p) - v(out_n))
print gain_b
alter vb_p acmag=0
alter vb_n acmag=0
alter vc_p acmag=0.5
alter vc_n acmag=-0.5
ac lin 1 $&fif $&fif
let gain_c = mag(v(out_p) - v(out_n))
print gain_c
alter vc_p acmag=0
alter vc_n acmag=0

* Load transimpedance, the pairs biased and undriven
alter iload_p acmag=1
alter iload_n acmag=1
ac lin 1 $&fif $&fif
let zload_ohm = mag(v(out_p) - v(out_n))
print zload_ohm
.endc
.end
