Squarer input range on entry to power-down from a running clock
.param flo6=4.8e9

* supplies; the squarer runs from 1 ns, is powered down at 10 ns and released at 20 ns
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 10n 0 10.03n {vdd} 20n {vdd} 20.03n 0)
.csparam vdd=vdd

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
.save v(clk) v(xsq.in) v(xsq.out1) v(xsq.xn) v(xsq.xp)

.control
set num_threads=1
tran 1p 26n
echo "squarer_pd_entry: transient done"

* input level while running, then its range in power-down once the entry step has passed
meas tran running_level avg v(xsq.in) from=8n to=10n
meas tran input_peak max v(xsq.in) from=12n to=20n
meas tran input_trough min v(xsq.in) from=12n to=20n
meas tran input_level avg v(xsq.in) from=12n to=20n
meas tran clk_max max v(clk) from=10.5n to=20n
meas tran out1_max max v(xsq.out1) from=10.5n to=20n
let input_margin_mv = 1000*(vdd - input_peak)
if input_trough < vdd - input_peak
  let input_margin_mv = 1000*input_trough
end
let clk_max_mv = 1000*clk_max
let out1_max_mv = 1000*out1_max

* first cycle after release whose high time is back within 2 points of the settled one
let half = vdd/2
meas tran rise_end when v(clk)=$&half rise=1 from=24n
meas tran fall_end when v(clk)=$&half fall=1 from=$&rise_end
meas tran next_end when v(clk)=$&half rise=1 from=$&fall_end
let settled_duty = (fall_end - rise_end)/(next_end - rise_end)
let tstart = 20n
let settle_ns = -1
let cycle = 0
while cycle < 40
  let tr = 0
  let tf = 0
  let tn = 0
  meas tran tr when v(clk)=$&half rise=1 from=$&tstart
  meas tran tf when v(clk)=$&half fall=1 from=$&tr
  meas tran tn when v(clk)=$&half rise=1 from=$&tf
  if tn <= tf
    break
  end
  if abs((tf - tr)/(tn - tr) - settled_duty) < 0.02
    let settle_ns = (tr - 20n)*1e9
    break
  end
  let tstart = tn - 1p
  let cycle = cycle + 1
end
if settle_ns < 0
  echo "squarer_pd_entry: clk duty never settled after release"
  quit 1
end
let settled_duty_pct = 100*settled_duty
print running_level input_level input_peak input_trough input_margin_mv clk_max_mv out1_max_mv settle_ns settled_duty_pct
.endc
.end
