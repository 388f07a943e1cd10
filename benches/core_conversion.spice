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

* Six phase inputs from 100 ohm, low for one sixth of the LO period less the gap
* The last buffers invert them, so phase n switches on while phbn is low.
vphb1 src1 0 pulse({vdd} 0 {0*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo})
vphb2 src2 0 pulse({vdd} 0 {1*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo})
vphb3 src3 0 pulse({vdd} 0 {2*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo})
vphb4 src4 0 pulse({vdd} 0 {3*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo})
vphb5 src5 0 pulse({vdd} 0 {4*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo})
vphb6 src6 0 pulse({vdd} 0 {5*tlo/6} {edge} {edge} {tlo/6 - gap - edge} {tlo})
rphb1 src1 phb1 100
rphb2 src2 phb2 100
rphb3 src3 phb3 100
rphb4 src4 phb4 100
rphb5 src5 phb5 100
rphb6 src6 phb6 100

* RF tone from 50 ohm onto the switch node, which sits at 0 V DC as the shunt coil of the match holds it
vrf source 0 sin(0 10m {frf})
rrf source rf_in 50

xcore rf_in phb1 phb2 phb3 phb4 phb5 phb6 bb1 bb2 bb3 bb4 bb5 bb6 vdd 0 hf_core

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
