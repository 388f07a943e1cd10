Voltage at the ibias pin over the reference current, powered up and in power-down
.csparam supply={vdd}

* supplies; the transconductors' supply has its own source to read the tails
vdd vdd 0 {vdd}
vgm vdd vdd_gm 0
vbias_en bias_en 0 {vdd}

* reference pushed into the pin, as the radio's source does
iref 0 ibias dc 50u

* bias, the three pairs with their inputs at 0 V as the match's shunt coil holds them, load and next stage
xbias ibias bias_en pbias vdd 0 hf_bias
xgm_a 0 0 pbias drain_p drain_n vdd_gm 0 hf_gm
xgm_b 0 0 pbias drain_p drain_n vdd_gm 0 hf_gm
xgm_c 0 0 pbias drain_p drain_n vdd_gm 0 hf_gm
xload drain_p drain_n out_p out_n 0 hf_load
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k

.option rshunt=1e12

.control
set num_threads=1

* Sweep the reference from 40 to 60 uA, powered up
dc iref 40u 61u 1u
echo "ibias_compliance: sweep powered up done"
meas dc pin_40 find v(ibias) at=40u
meas dc pin_50 find v(ibias) at=50u
meas dc pin_60 find v(ibias) at=60u
meas dc tails_50 find i(vgm) at=50u
let pin_40ua_mv = 1000*pin_40
let pin_50ua_mv = 1000*pin_50
let pin_60ua_mv = 1000*pin_60
let tail_50ua_ua = 1e6*tails_50/3
let headroom_50ua_mv = 1000*(supply - pin_50)
print pin_40ua_mv pin_50ua_mv pin_60ua_mv headroom_50ua_mv tail_50ua_ua

* Power-down: bias_en low, with the reference on and then off
alter vbias_en = 0
alter iref = 50u
op
echo "ibias_compliance: power-down at 50 uA done"
let pd_pin_50ua_mv = 1000*v(ibias)
let pd_tails_na = 1e9*i(vgm)
print pd_pin_50ua_mv pd_tails_na
alter iref = 0
op
echo "ibias_compliance: power-down with the reference off done"
let pd_pin_off_mv = 1000*v(ibias)
print pd_pin_off_mv
.endc
.end
