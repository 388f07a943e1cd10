Match Thevenin at the switch node, every switch off
.include ../../spice/hamlet_fold_analog.spice

.param flo=7e8
.param frf={15*flo + flo/20}
.csparam frf=frf

* Supply with every phase low
vdd vdd 0 {vdd}
xcore sw vdd vdd vdd 0 0 0 0 0 0 bb1 bb2 bb3 bb4 bb5 bb6 vdd 0 hf_core

* Port from 50 ohm, unit EMF; current source into sw for the impedance
vrf source 0 dc 0 ac 1
rrf source rf_in 50
xmatch rf_in sw 0 hf_match
isw 0 sw dc 0 ac 0

.control
set num_threads=1
option numdgt=10

* Open-circuit voltage at sw per volt of EMF
ac lin 1 $&frf $&frf
let vth = v(sw)
let vth_mag = mag(vth)
let vport = v(rf_in)
print vth_mag mag(vport)

* Impedance at sw with the EMF off
alter vrf acmag=0
alter isw acmag=1
ac lin 1 $&frf $&frf
let zth_re = real(v(sw))
let zth_im = imag(v(sw))
print zth_re zth_im
.endc
.end
