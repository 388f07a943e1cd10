Squarer clock at 4.8 GHz and wake-up
.param flo6=4.8e9 tpd=1n

* supplies and power-down edge
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+30p} 0)

* LO source, 0 dBm available into 50 ohm
vlo src 0 sin(0 0.632 {flo6})
rlo src lo_in 50

* stand-in for the rebuilt clock path: one 8u/4u inverter into 10 fF, and 10 fF of route on clk
xsq lo_in pd clk vdd vss hf_squarer
xstand clk stand_out vdd vss squarer_stand_in
xstand_load stand_out vss cparasitic C=10f
xroute clk vss cparasitic C=10f

.subckt squarer_stand_in a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(clk) v(vdd) i(vdd)

.control
set num_threads=1
tran 1p 12n
echo "squarer_clock: transient done"

* swing and duty over the last two nanoseconds
meas tran supply avg v(vdd) from=10n to=12n
meas tran clk_high max v(clk) from=10n to=12n
meas tran clk_low min v(clk) from=10n to=12n
let swing_frac = (clk_high - clk_low)/supply
let half = supply/2
let high = 0.9*supply
meas tran rise1 when v(clk)=$&half rise=1 from=10n
meas tran fall1 when v(clk)=$&half fall=1 from=$&rise1
meas tran rise2 when v(clk)=$&half rise=1 from=$&fall1
let duty = (fall1 - rise1)/(rise2 - rise1)
meas tran idd avg i(vdd) from=10n to=12n
let current_ma = -idd*1e3

* wake-up: first full-swing edge, then the last cycle with duty outside 45 to 55 %
meas tran tfull when v(clk)=$&high rise=1 from=1n
let clk_full_ns = (tfull - 1n)*1e9
let cycle = 1
let last_bad = 1n
let tstart = 1n
while cycle < 60
  let tr = 0
  let tf = 0
  let tn = 0
  meas tran tr when v(clk)=$&half rise=1 from=$&tstart
  meas tran tf when v(clk)=$&half fall=1 from=$&tr
  meas tran tn when v(clk)=$&half rise=1 from=$&tf
  if tr < tstart
    break
  end
  if tf <= tr
    break
  end
  if tn <= tf
    break
  end
  let cycle_duty = (tf - tr)/(tn - tr)
  if abs(cycle_duty - 0.5) > 0.05
    let last_bad = tn
  end
  let tstart = tn - 1p
  let cycle = cycle + 1
end
let wake_ns = (last_bad - 1n)*1e9
print swing_frac duty current_ma clk_full_ns wake_ns
.endc
.end
