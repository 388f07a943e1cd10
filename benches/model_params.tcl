# Model parameters from block runs

source [file join [file dirname [info script]] .. scripts deck.tcl]

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # LO frequencies of the match bench's tones, by the names it prints them under
    variable match_tones {9g 6e8 10g5 7e8 12g 8e8}

    # Harmonics whose tones the model takes through the two-port: the wanted, the image and their neighbours
    variable harmonics {13 14 15 17}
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

# Switch resistance, the match's two-port, pair gains and load transimpedance
proc params::blocks {folder header netlist flo vgate} {
    variable match_tones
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

    # Match and the core's load at sw, at the bench's f_LO and at each of the match bench's
    set overrides [dict create flo $flo]
    set index 0
    foreach {name lo} $match_tones {
        dict set overrides tone[incr index] $lo
    }
    block $folder twoport $header $netlist $overrides {}
    set twoport [twoport $folder/twoport [concat $flo [dict values $match_tones]]]
    dict set result twoport $twoport
    set result [dict merge $result [thevenin $twoport [expr {15 * $flo + $flo / 20.0}]]]

    set result [dict merge $result [block $folder baseband $header $netlist [dict create flo $flo] {gain_a gain_b gain_c zload_ohm}]]
    foreach name [dict keys $result] {
        if {$name ni {twoport zth_im} && [dict get $result $name] <= 0} {
            measure::fail "$name is [dict get $result $name]"
        }
    }
    return $result
}

# Complex numbers as {re im}
proc params::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc params::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc params::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc params::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0} {
        measure::fail "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# ABCD from rf_in to the switches at each harmonic of each LO frequency, from the rows of twoport.txt
# The deck drives rf_in and sw in turn with the other shorted (Y parameters). The core's admittance
# is a shunt at sw, so it joins the match as [[1, 0], [Y, 1]] on the switches' side.
proc params::twoport {folder los} {
    variable harmonics
    set path $folder/twoport.txt
    if {![file readable $path]} {
        measure::fail "no two-port table $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] "\n"]
    close $in
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8 || [lindex $words 0] ni {rf_in sw}} {
            measure::fail "$path: '$line' is no two-port row"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                measure::fail "$path: '$word' is not a number"
            }
        }
        lappend rows $words
    }

    # Each frequency that the model needs, from its own pair of rows
    set result [dict create]
    foreach lo $los {
        foreach harmonic $harmonics {
            set hz [expr {$harmonic * $lo + $lo / 20.0}]
            set key [format %.10g $hz]
            if {[dict exists $result $key]} continue
            foreach side {rf_in sw} {
                set found {}
                foreach row $rows {
                    if {[lindex $row 0] eq $side && abs([lindex $row 1] - $hz) <= 1e-5 * $hz} {
                        set found $row
                    }
                }
                if {$found eq {}} {
                    measure::fail "$path has no row for $side at [format %.6g $hz] Hz"
                }
                set $side $found
            }
            set y11 [lrange $rf_in 2 3]
            set y21 [lrange $rf_in 4 5]
            set y12 [lrange $sw 2 3]
            set y22 [lrange $sw 4 5]
            set core [lrange $rf_in 6 7]
            set minus {-1 0}
            set a [cdiv [cmul $minus $y22] $y21]
            set b [cdiv $minus $y21]
            set c [cdiv [cmul $minus [csub [cmul $y11 $y22] [cmul $y12 $y21]]] $y21]
            set d [cdiv [cmul $minus $y11] $y21]
            dict set result $key [list [cadd $a [cmul $b $core]] $b [cadd $c [cmul $d $core]] $d]
        }
    }
    return $result
}

# Thevenin at sw from a 50 ohm port at frequency hz: V_th = E / (A + 50 C), Z_th = (B + 50 D) / (A + 50 C)
proc params::thevenin {twoport hz} {
    set key [format %.10g $hz]
    if {![dict exists $twoport $key]} {
        measure::fail "the two-port has no entry at $key Hz"
    }
    lassign [dict get $twoport $key] a b c d
    set denominator [cadd $a [cmul {50 0} $c]]
    set vth [cdiv {1 0} $denominator]
    set zth [cdiv [cadd $b [cmul {50 0} $d]] $denominator]
    return [dict create vth_mag [expr {hypot([lindex $vth 0], [lindex $vth 1])}] zth_re [lindex $zth 0] zth_im [lindex $zth 1]]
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

# Level of a pulse's top: the time-weighted median of the samples above half its peak
# The last stage's fall NMOS kicks the phase up by 60 to 110 mV as e rises, just before it falls,
# so the peak is not the level at which the switch tracks.
proc params::plateau {times levels} {
    set peak [tcl::mathfunc::max {*}$levels]
    set pairs {}
    set total 0.0
    foreach t0 $times t1 [lrange $times 1 end] v0 $levels v1 [lrange $levels 1 end] {
        if {$t1 eq ""} break
        set v [expr {($v0 + $v1) / 2.0}]
        if {$v > 0.5 * $peak} {
            lappend pairs [list $v [expr {$t1 - $t0}]]
            set total [expr {$total + $t1 - $t0}]
        }
    }
    if {$total <= 0} {
        measure::fail "a pulse has no samples above half its peak"
    }
    set sum 0.0
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair v dt
        set sum [expr {$sum + $dt}]
        if {$sum >= $total / 2.0} {
            return $v
        }
    }
    return [lindex [lsort -real -index 0 $pairs] end 0]
}

# Gate edges of every phase from the clock-path run: each pulse's own top level, its 10 to 90 % times,
# width and falling-edge offset at 50 % of that level, averaged over the last LO periods
# At the slow corner a phase can fall before it reaches the level of the others, or of its own
# previous pulse, so each pulse is measured against its own top.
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
            set peak [plateau $times $levels]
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

# Mean top level of the six gates, where the switch block is run
proc params::mean_level {gates} {
    set sum 0.0
    for {set n 1} {$n <= 6} {incr n} {
        set sum [expr {$sum + [dict get $gates $n level]}]
    }
    return [expr {$sum / 6.0}]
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
# The tails are optional: without them the model keeps its own default.
proc params::write {path flo blocks paths gms {tails {}}} {
    set out [open $path w]
    puts $out "# Model parameters from block runs"
    puts $out [format "flo_hz %.8g\nfif_hz %.8g" $flo [expr {$flo / 20.0}]]
    for {set n 1} {$n <= 6} {incr n} {
        foreach name {r c tau delay rise fall gate} unit {ohm f s s s s v} {
            puts $out [format "%s%d_%s %.6g" $name $n $unit [dict get $paths $n $name]]
        }
    }
    foreach pair {a b c} {
        puts $out [format "gm_%s_s %.6g" $pair [dict get $gms $pair]]
    }
    dict for {pair current} $tails {
        puts $out [format "itail_%s_a %.6g" $pair $current]
    }
    puts $out [format "zload_ohm %.6g" [dict get $blocks zload_ohm]]
    puts $out [format "vgate_v %.6g\nvt_v %.6g" [dict get $blocks vgate_v] [dict get $blocks vt_v]]
    set index 0
    dict for {hz abcd} [dict get $blocks twoport] {
        incr index
        puts $out [format "twoport%d_hz %s" $index $hz]
        foreach name {a b c d} value $abcd {
            puts $out [format "twoport%d_%s_re %.10g\ntwoport%d_%s_im %.10g" $index $name [lindex $value 0] $index $name [lindex $value 1]]
        }
    }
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
    set gates [gates $folder/clock]
    set blocks [blocks $folder $header $netlist $flo [mean_level $gates]]
    set resistances {}
    foreach n {1 2 3 4 5 6} {
        lappend resistances [dict get $blocks r${n}_ohm]
    }
    set gms [dict create]
    foreach pair {a b c} {
        dict set gms $pair [expr {2.0 * [dict get $blocks gain_$pair] / [dict get $blocks zload_ohm]}]
    }
    set tails [dict create a [dict get $values tail_a] b [dict get $values tail_b] c [dict get $values tail_c]]
    write $path $flo $blocks [paths $gates $values $resistances] $gms $tails
    return $blocks
}

