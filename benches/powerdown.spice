Power-down supply current
.include ../spice/hamlet_fold_analog.spice
.include ../spice/hf_clockgen.spice
.include ../spice/hf_sequencer.spice
.include ../spice/hamlet_fold.spice
.include stimulus.spice

* Average over whole LO periods from 20 ns
.param flo=7e8
.param tstart=20n
.param tstop={tstart + 42/(6*flo)}
.csparam tstart=tstart
.csparam tstop=tstop
.csparam vdd=vdd

vdd vdd 0 {vdd}
xpd pd vdd 0 sg13g2_tiehi

* RF port terminated, LO applied, bias reference off as pd asks
xrf rf_in rf_port emf=0
xlo lo_in lo_port flo={flo}
xref ibias bias_reference current=0 initial=0

* Next stage
xnext out_p out_n next_stage

xdut rf_in lo_in out_p out_n ibias pd ready vdd 0 hamlet_fold

* Every node of the clock path starts at mid-rail, so one that pd leaves floating shows as crowbar current
.include ../build/powerdown_ic.spice
.ic v(xdut.xanalog.clk)={vdd/2}

* Trapezoidal integration, so the LO's displacement current averages to zero over whole periods
* Go straight to gmin stepping: the plain Newton solve of the whole circuit ended in NaN
* on every node at ss for some phase driver sizes, and gmin stepping then failed from there
.options method=trap reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save i(vdd) v(xdut.xanalog.xsquarer.in)
tran 1p $&tstop 0 2p
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -1e6*idd

* Squarer input against both rails over the same window, with the LO still coupled in
meas tran input_peak max v(xdut.xanalog.xsquarer.in) from=$&tstart to=$&tstop
meas tran input_trough min v(xdut.xanalog.xsquarer.in) from=$&tstart to=$&tstop
let squarer_input_peak_v = input_peak
let squarer_input_trough_v = input_trough
let squarer_input_margin_mv = 1000*(vdd - input_peak)
if input_trough < vdd - input_peak
  let squarer_input_margin_mv = 1000*input_trough
end
print idd_ua squarer_input_peak_v squarer_input_trough_v squarer_input_margin_mv
rusage time
.endc
.end
