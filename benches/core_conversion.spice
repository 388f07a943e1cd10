Passive conversion of the drawn core at 15 f_LO + IF

* One IF period holds 20 LO periods and 301 RF periods
.param flo=7e8
.param tlo={1/flo} fif={flo/20} frf={15*flo + flo/20}
.param edge=20p gap=20p tsettle=5n
.param tstop={tsettle + 20/flo}
.csparam flo=flo
.csparam tstop=tstop
.csparam tsave={tsettle - 0.1n}

vdd vdd 0 {vdd}

* Edge inputs from 100 ohm, low for one sixth of the LO period less the gap, in the windows
* of phase p and phase p+3; the last stages invert them through the NOR
ve1 src1 0 pulse({vdd} 0 {0*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo/2})
ve2 src2 0 pulse({vdd} 0 {1*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo/2})
ve3 src3 0 pulse({vdd} 0 {2*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo/2})
re1 src1 e1 100
re2 src2 e2 100
re3 src3 e3 100

* Steering from 100 ohm: s_p high for half an LO period around the window of phase p
vs1 srcs1 0 pulse(0 {vdd} {5*tlo/6} {edge} {edge} {tlo/2 - edge} {tlo})
vs2 srcs2 0 pulse(0 {vdd} {0*tlo/6} {edge} {edge} {tlo/2 - edge} {tlo})
vs3 srcs3 0 pulse(0 {vdd} {1*tlo/6} {edge} {edge} {tlo/2 - edge} {tlo})
vsb1 srcb1 0 pulse({vdd} 0 {5*tlo/6} {edge} {edge} {tlo/2 - edge} {tlo})
vsb2 srcb2 0 pulse({vdd} 0 {0*tlo/6} {edge} {edge} {tlo/2 - edge} {tlo})
vsb3 srcb3 0 pulse({vdd} 0 {1*tlo/6} {edge} {edge} {tlo/2 - edge} {tlo})
rs1 srcs1 s1 100
rs2 srcs2 s2 100
rs3 srcs3 s3 100
rsb1 srcb1 sb1 100
rsb2 srcb2 sb2 100
rsb3 srcb3 sb3 100

* RF tone from 50 ohm onto the switch node, which sits at 0 V DC as the shunt coil of the match holds it
vrf source 0 sin(0 10m {frf})
rrf source rf_in 50

xcore rf_in e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 bb1 bb2 bb3 bb4 bb5 bb6 vdd 0 hf_core

* Transconductor inputs as the next stage, 0.2 pF of gate each as kit capacitors
xgm1 bb1 0 cap_cmim w=11.4u l=11.4u
xgm2 bb2 0 cap_cmim w=11.4u l=11.4u
xgm3 bb3 0 cap_cmim w=11.4u l=11.4u
xgm4 bb4 0 cap_cmim w=11.4u l=11.4u
xgm5 bb5 0 cap_cmim w=11.4u l=11.4u
xgm6 bb6 0 cap_cmim w=11.4u l=11.4u

.ic v(bb1)=0 v(bb2)=0 v(bb3)=0 v(bb4)=0 v(bb5)=0 v(bb6)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rf_in) v(bb1) v(bb4)
tran 1p $&tstop $&tsave 2.5p
linearize v(rf_in) v(bb1) v(bb4)
let vout = v(bb1) - v(bb4)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata conversion.txt v(rf_in) vout
echo "flo $&flo" > params.txt
rusage time
.endc
.end
