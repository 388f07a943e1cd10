Squarer clk duty over frequency and load
.param ftag=48 flo6={ftag*1e8} load=1

* supplies and power-down edge
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)

* LO source, 0 dBm available into 50 ohm
vlo src 0 sin(0 0.632 {flo6})
rlo src lo_in 50

* stand-in for the rebuilt clock path, scaled by load: one 8u/4u inverter into 10 fF, 10 fF of route
xsq lo_in pd clk vdd vss hf_squarer
xstand clk stand_out vdd vss squarer_stand_in m={load}
xstand_load stand_out vss cparasitic C={10e-15*load}
xroute clk vss cparasitic C={10e-15*load}

.subckt squarer_stand_in a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(clk) v(vdd) i(vdd)

.control
set num_threads=1

* every LO frequency at the nominal load and at twice it
foreach load 1 2
  foreach tag 36 42 48
    alterparam ftag = $tag
    alterparam load = $load
    reset
    tran 1p 13n
    echo "squarer_duty: clk at {$tag} x 100 MHz, load x$load done"

    * high time at vdd/2 over eight cycles from 9.5 ns, and the levels at mid-phase
    meas tran supply avg v(vdd) from=9.5n to=13n
    let half = supply/2
    let tstart = 9.5n
    let high_sum = 0
    let period_sum = 0
    let top = 2*supply
    let bottom = -supply
    let count = 0
    while count < 8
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
      let mid_high = (tr + tf)/2
      let mid_low = (tf + tn)/2
      meas tran level_high find v(clk) at=$&mid_high
      meas tran level_low find v(clk) at=$&mid_low
      if level_high < top
        let top = level_high
      end
      if level_low > bottom
        let bottom = level_low
      end
      let high_sum = high_sum + tf - tr
      let period_sum = period_sum + tn - tr
      let tstart = tf
      let count = count + 1
    end
    if count < 8
      echo "squarer_duty: fewer than 8 clk cycles at {$tag} x 100 MHz, load x$load"
      quit 1
    end
    let duty_pct = 100*high_sum/period_sum
    let high_level_pct = 100*top/supply
    let low_level_pct = 100*bottom/supply
    meas tran idd avg i(vdd) from=9.5n to=13n
    let power_mw = -idd*supply*1e3
    echo "duty_f{$tag}_load$load = $&duty_pct"
    echo "high_level_f{$tag}_load$load = $&high_level_pct"
    echo "low_level_f{$tag}_load$load = $&low_level_pct"
    echo "power_f{$tag}_load$load = $&power_mw"
  end
end
.endc
.end
