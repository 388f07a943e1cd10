Signal path with bench phase sources
.include ../../spice/hamlet_fold_analog.spice

* Frequency plan as in the conversion bench
.param flo=7e8 tlo={1/flo}
.param fif={flo/20} frf={15*flo + flo/20}
.param tstop={15n + 20/flo}
.csparam flo=flo
.csparam tstop=tstop
vdd vdd 0 {vdd}

* Edges and steering from the bench: e_p low for T_LO/6 less 35 ps in the windows of
* phase p and phase p+3, 15 ps edges; s_p high for half an LO period around window p
ve1 e1 0 pulse({vdd} 0 {0*tlo/6} 15p 15p {tlo/6-35p} {tlo/2})
ve2 e2 0 pulse({vdd} 0 {1*tlo/6} 15p 15p {tlo/6-35p} {tlo/2})
ve3 e3 0 pulse({vdd} 0 {2*tlo/6} 15p 15p {tlo/6-35p} {tlo/2})
vs1 s1 0 pulse(0 {vdd} {5*tlo/6} 15p 15p {tlo/2-15p} {tlo})
vs2 s2 0 pulse(0 {vdd} {0*tlo/6} 15p 15p {tlo/2-15p} {tlo})
vs3 s3 0 pulse(0 {vdd} {1*tlo/6} 15p 15p {tlo/2-15p} {tlo})
vsb1 sb1 0 pulse({vdd} 0 {5*tlo/6} 15p 15p {tlo/2-15p} {tlo})
vsb2 sb2 0 pulse({vdd} 0 {0*tlo/6} 15p 15p {tlo/2-15p} {tlo})
vsb3 sb3 0 pulse({vdd} 0 {1*tlo/6} 15p 15p {tlo/2-15p} {tlo})

* RF port, -40 dBm available from 50 ohm
vrf rf_source 0 sin(0 6.325m {frf})
rrf rf_source rf_in 50

Xmatch rf_in sw 0 hf_match
Xcore sw e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 bb1 bb2 bb3 bb4 bb5 bb6 vdd 0 hf_core
Xgm_a bb1 bb4 pbias drain_p drain_n vdd 0 hf_gm
Xgm_b bb3 bb6 pbias drain_p drain_n vdd 0 hf_gm
Xgm_c bb5 bb2 pbias drain_p drain_n vdd 0 hf_gm
Xload drain_p drain_n out_p out_n 0 hf_load
iref 0 ibias dc 50u
xbias ibias vdd pbias vdd 0 hf_bias

* Next stage
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k

* Go straight to gmin stepping: the plain Newton solve of the whole circuit ended in NaN
* on every node at ss for some phase driver sizes, and gmin stepping then failed from there
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save v(rf_in) v(out_p) v(out_n) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6)
echo "signal_path: transient"
tran 1p $&tstop 0 2.5p
linearize
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata conversion.txt v(rf_in) vout
wrdata paths.txt v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6)
echo "flo $&flo" > params.txt
.endc
.end
