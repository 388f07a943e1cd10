* Bench stimulus and next-stage load

* RF port from 50 ohm, -40 dBm available; emf=0 terminates it
.subckt rf_port rf_in emf=6.325m freq=10.535e9
vrf source 0 sin(0 {emf} {freq})
rrf source rf_in 50
.ends rf_port

* LO, 0 dBm available from 50 ohm at 6 f_LO
.subckt lo_port lo_in flo=7e8
vlo source 0 sin(0 0.6325 {6*flo})
rlo source lo_in 50
.ends lo_port

* Bias reference, pushed into the pin from the radio's own supply
* It steps from initial to current over rise, starting at delay, so a bench can hold it off in power-down.
.subckt bias_reference ibias current=50u initial=50u delay=1n rise=1n
iref 0 ibias pwl(0 {initial} {delay} {initial} {delay + rise} {current})
rref ibias 0 10meg
cref ibias 0 0.2p
.ends bias_reference

* Next stage
.subckt next_stage out_p out_n
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k
.ends next_stage

* Power-down released at t_release through a kit buffer
* The benches start in power-down, so the operating point is the defined power-down state.
.subckt pd_release pd vdd t_release=0.5n
vpd source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
xbuf pd source vdd 0 sg13g2_buf_1
.ends pd_release
