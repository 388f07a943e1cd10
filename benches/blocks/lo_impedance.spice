LO input impedance at lo_in, powered up and in power-down
.param flo6=4.2e9 lo_dbm=0
.param emf={sqrt(0.4*pwr(10, lo_dbm/10))}
.csparam supply={vdd}
.csparam flo6={flo6}

* supplies, pd from a source that the control block switches
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* LO source through 50 ohm, with a probe at the pin that drives it in the AC runs
vac lo_in drive dc 0 ac 1
vlo src 0 dc 0 sin(0 {emf} {flo6})
rlo src drive 50

* stand-in for the clock path on clk: one 8u/4u inverter into 10 fF, and 10 fF of route
xsq lo_in pd clk vdd vss hf_squarer
xstand clk stand_out vdd vss squarer_stand_in
xstand_load stand_out vss cparasitic C=10f
xroute clk vss cparasitic C=10f

.subckt squarer_stand_in a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* Impedance powered up, then in power-down, 3.6 to 4.8 GHz
ac lin 13 3.6e9 4.8e9
echo "lo_impedance: powered up done"
alter vpd = $&supply
ac lin 13 3.6e9 4.8e9
echo "lo_impedance: power-down done"

* Tabulate R + jX, the parallel R and C, and S11 against 50 ohm
let freq_ghz = real(ac1.frequency)/1e9
let zup = ac1.v(lo_in)/(-ac1.i(vac))
let zpd = ac2.v(lo_in)/(-ac2.i(vac))
let rup = real(zup)
let xup = imag(zup)
let rpd = real(zpd)
let xpd = imag(zpd)
let rpup = 1/real(1/zup)
let cpup = 1e15*imag(1/zup)/(2*pi*freq_ghz*1e9)
let rppd = 1/real(1/zpd)
let cppd = 1e15*imag(1/zpd)/(2*pi*freq_ghz*1e9)
let s11up = db((zup - 50)/(zup + 50))
let s11pd = db((zpd - 50)/(zpd + 50))
set width=200
print freq_ghz rup xup rpup cpup s11up rpd xpd rppd cppd s11pd
let z_up_re_ohm = rup[6]
let z_up_im_ohm = xup[6]
let s11_up_db = s11up[6]
let z_pd_re_ohm = rpd[6]
let z_pd_im_ohm = xpd[6]
let s11_pd_db = s11pd[6]
print z_up_re_ohm z_up_im_ohm s11_up_db z_pd_re_ohm z_pd_im_ohm s11_pd_db

* Large-signal impedance at the LO fundamental, powered up, over the last 20 LO periods
alter vpd = 0
alter @vac[acmag] = 0
save v(lo_in) i(vac)
tran 0.25p 10n
echo "lo_impedance: large-signal transient done"
linearize v(lo_in) i(vac)
let window = time ge (10n - 20/flo6)
let phase_c = cos(2*pi*flo6*time)
let phase_s = sin(2*pi*flo6*time)
let share = mean(window)
let pin = 2*mean(v(lo_in)*phase_c*window)/share - j(2*mean(v(lo_in)*phase_s*window)/share)
let current = -i(vac)
let into = 2*mean(current*phase_c*window)/share - j(2*mean(current*phase_s*window)/share)
let zls = pin/into
let z_large_re_ohm = real(zls)
let z_large_im_ohm = imag(zls)
let pin_peak_mv = 1000*mag(pin)
print z_large_re_ohm z_large_im_ohm pin_peak_mv
.endc
.end
