Thermal noise of the kit's rppd

.param tk=300.15
.csparam tkelvin={tk}

* One load-sized rppd, its far end grounded through 1 Mohm
* Keep the Sparse solver: KLU gives wrong .noise results in this ngspice
.options sparse

vin in 0 dc 1 ac 1
xr in out 0 rppd w=2e-6 l=1.9e-6 b=0 m=1
ropen out 0 1meg

.control
set num_threads=1

* Resistance from the 1 V drive
op
let r_ohm = (v(in) - v(out)) / (v(out) / 1meg)
let r_parallel = r_ohm * 1meg / (r_ohm + 1meg)
print r_ohm

* Output noise at 1 MHz against 4kTR of the pair in parallel
noise v(out) vin lin 3 1e6 100e6
setplot noise1
let noise_v2hz = onoise_spectrum[0] ^ 2
let noise_10mhz_v2hz = onoise_spectrum[1] ^ 2
let thermal_v2hz = 4 * 1.380649e-23 * tkelvin * op1.r_parallel
let ratio = noise_v2hz / thermal_v2hz
let ratio_100mhz = onoise_spectrum[2] ^ 2 / thermal_v2hz
print noise_v2hz
print thermal_v2hz
print ratio
print ratio_100mhz
.endc
.end
