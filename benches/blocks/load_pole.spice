Shared load pole
xload outp outn 0 hf_load
iin 0 outp dc 0.9m ac 1
rdiff outp outn 20k
cnextp outp 0 0.3p
cnextn outn 0 0.3p
iinn 0 outn dc 0.9m
.control
ac dec 20 1e6 10e9
meas ac rload find vm(outp) at=1e6
meas ac pole_hz when vm(outp)=rload/sqrt(2)
op
print v(outp)
.endc
.end
