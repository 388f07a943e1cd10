# Model parameters from block runs

source [file join [file dirname [info script]] .. scripts deck.tcl]

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Run one block deck in its own folder under the run folder
proc params::block {folder name header netlist overrides names} {
    variable root
    file mkdir $folder/$name
    set deck $folder/$name/$name.sp
    deck::write $root/benches/model/$name.spice $deck $header $netlist $overrides
    puts "$name: running"
    return [deck::figures [deck::simulate $deck] $names]
}

# Switch resistance, the match's Thevenin at sw, pair gains and load transimpedance
proc params::blocks {folder header netlist flo vgate} {
    set result [dict create]
    set names {r1_ohm r2_ohm r3_ohm r4_ohm r5_ohm r6_ohm low1_ohm low2_ohm low3_ohm low4_ohm low5_ohm low6_ohm}
    set switch [block $folder switch $header $netlist [dict create vgate $vgate] $names]

    # Threshold from the conductance at the two gate levels, the channel taken as linear in the gate
    set vlow [expr {0.7 * $vgate}]
    set vt 0
    for {set n 1} {$n <= 6} {incr n} {
        set high [expr {1.0 / [dict get $switch r${n}_ohm]}]
        set low [expr {1.0 / [dict get $switch low${n}_ohm]}]
        if {$high <= $low} {
            measure::fail "switch $n conducts no better at $vgate V than at $vlow V"
        }
        set vt [expr {$vt + ($vgate - ($vgate - $vlow) * $high / ($high - $low)) / 6.0}]
        dict set result r${n}_ohm [dict get $switch r${n}_ohm]
    }
    dict set result vt_v $vt
    dict set result vgate_v $vgate
    set result [dict merge $result [block $folder thevenin $header $netlist [dict create flo $flo] {vth_mag zth_re zth_im}]]
    set result [dict merge $result [block $folder baseband $header $netlist [dict create flo $flo] {gain_a gain_b gain_c zload_ohm}]]
    foreach name [dict keys $result] {
        if {[dict get $result $name] <= 0 && $name ne "zth_im"} {
            measure::fail "$name is [dict get $result $name]"
        }
    }
    return $result
}

# Path parameters: switch resistance, capacitance and the gate's edges
proc params::paths {gates values resistances} {
    set paths [dict create]
    for {set n 1} {$n <= 6} {incr n} {
        dict set paths $n r [lindex $resistances [expr {$n - 1}]]
        dict set paths $n c [dict get $values cap$n]
        dict set paths $n tau [dict get $gates $n width]
        dict set paths $n delay [dict get $gates $n delay]
        dict set paths $n rise [dict get $gates $n rise]
        dict set paths $n fall [dict get $gates $n fall]
        dict set paths $n gate [dict get $gates $n level]
    }
    return $paths
}

# Gate edges of every phase from the clock-path run: each pulse's own peak, its 10 to 90 % times,
# width and falling-edge offset at 50 % of that peak, averaged over the last LO periods
# At the slow corner a phase can fall before it reaches the level of the others, or of its own
# previous pulse, so each pulse is measured against its own peak.
proc params::gates {folder} {
    set values [measure::read_params $folder/params.txt]
    set period [expr {1.0 / [dict get $values flo]}]
    set stop [dict get $values tstop]
    set start [expr {$stop - [dict get $values periods] * $period}]
    set threshold [expr {0.3 * [dict get $values vdd]}]
    set table [measure::read_table $folder/edges.txt]
    set time [measure::column $table time]
    set gates [dict create]
    set offsets {}
    for {set n 1} {$n <= 6} {incr n} {
        set wave [measure::column $table ph$n]
        foreach name {rise fall width offset level} {
            set $name {}
        }
        foreach end [measure::crossings $time $wave $threshold fall] {
            if {$end < $start || $end > $stop - $period / 6.0} continue

            # Take the pulse from a third of a period before its fall to a sixth after it
            set first [expr {$end - $period / 3.0}]
            set last [expr {$end + $period / 6.0}]
            set times {}
            set levels {}
            foreach t $time v $wave {
                if {$t >= $first && $t <= $last} {
                    lappend times $t
                    lappend levels $v
                }
            }
            set peak [tcl::mathfunc::max {*}$levels]
            foreach percent {10 50 90} {
                foreach direction {rise fall} {
                    set found [measure::crossings $times $levels [expr {$percent * $peak / 100.0}] $direction]
                    if {[llength $found] == 0} {
                        measure::fail "ph$n has no $percent % $direction around its fall at [format %.4g $end] s"
                    }
                    set $direction$percent [expr {$direction eq "rise" ? [lindex $found end] : [lindex $found 0]}]
                }
            }
            foreach {name value} [list rise [expr {$rise90 - $rise10}] fall [expr {$fall10 - $fall90}] \
                    width [expr {$fall50 - $rise50}]] {
                if {$value <= 0 || $value >= $period / 2.0} {
                    measure::fail "ph$n has a $name of [format %.4g $value] s around its fall at [format %.4g $end] s"
                }
                lappend $name $value
            }
            lappend offset [expr {$fall50 - ($n - 1) * $period / 6.0}]
            lappend level $peak
        }
        if {[llength $offset] == 0} {
            measure::fail "ph$n does not fall in the last LO periods"
        }
        foreach name {rise fall width level} {
            dict set gates $n $name [expr {[tcl::mathop::+ {*}[set $name]] / double([llength [set $name]])}]
        }
        lappend offsets [lindex $offset 0]
    }

    # Falling-edge offsets about their mean, each folded to within half a period of phase 1's
    set folded {}
    foreach offset $offsets {
        set difference [expr {$offset - [lindex $offsets 0]}]
        lappend folded [expr {$difference - $period * round($difference / $period)}]
    }
    set centre [expr {[tcl::mathop::+ {*}$folded] / 6.0}]
    for {set n 1} {$n <= 6} {incr n} {
        dict set gates $n delay [expr {[lindex $folded [expr {$n - 1}]] - $centre}]
    }
    return $gates
}

# The rf_port's open-circuit EMF, from the bench stimulus
proc params::emf {} {
    variable root
    set in [open $root/benches/stimulus.spice]
    set text [read $in]
    close $in
    if {![regexp -line {^\.subckt rf_port .*\memf=(\S+)} $text -> emf]} {
        measure::fail "benches/stimulus.spice gives rf_port no emf"
    }
    return [expr {[string map {m e-3 u e-6} $emf]}]
}

# Write the model's parameter file
# The match's reactance at sw is left out: the model's source is resistive.
proc params::write {path flo blocks paths gms} {
    set out [open $path w]
    puts $out "# Model parameters from block runs"
    puts $out [format "flo_hz %.8g\nfif_hz %.8g" $flo [expr {$flo / 20.0}]]
    puts $out [format "rs_ohm %.6g" [dict get $blocks zth_re]]
    puts $out [format "vth_gain %.6g" [expr {2.0 * [dict get $blocks vth_mag]}]]
    for {set n 1} {$n <= 6} {incr n} {
        foreach name {r c tau delay rise fall gate} unit {ohm f s s s s v} {
            puts $out [format "%s%d_%s %.6g" $name $n $unit [dict get $paths $n $name]]
        }
    }
    foreach pair {a b c} {
        puts $out [format "gm_%s_s %.6g" $pair [dict get $gms $pair]]
    }
    puts $out [format "zload_ohm %.6g" [dict get $blocks zload_ohm]]
    puts $out [format "vgate_v %.6g\nvt_v %.6g" [dict get $blocks vgate_v] [dict get $blocks vt_v]]
    close $out
}

# Clock-path run and block runs of one corner, written as the model's parameter file
# Needs the clock-path measurement of benches/model_mismatch.tcl.
proc params::measure {folder header netlist flo path} {
    variable root
    file mkdir $folder/clock
    deck::write $root/benches/model_mismatch.spice $folder/clock/mismatch.sp $header $netlist [dict create flo $flo]
    puts "clock: running"
    deck::simulate $folder/clock/mismatch.sp
    set values [mismatch::path_values $folder/clock]
    set blocks [blocks $folder $header $netlist $flo [dict get $values vgate]]
    set resistances {}
    foreach n {1 2 3 4 5 6} {
        lappend resistances [dict get $blocks r${n}_ohm]
    }
    set gms [dict create]
    foreach pair {a b c} {
        dict set gms $pair [expr {2.0 * [dict get $blocks gain_$pair] / [dict get $blocks zload_ohm]}]
    }
    write $path $flo $blocks [paths [gates $folder/clock] $values $resistances] $gms
    return $blocks
}

