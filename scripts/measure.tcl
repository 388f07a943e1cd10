#!/usr/bin/env tclsh
# Bench measurements

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Stop with a message that names the input
proc measure::fail {message} {
    return -code error -errorcode MEASURE "measure: $message"
}

# Read a wrdata table written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] "\n"]
    close $in
    if {[llength $lines] < 3} {
        fail "$path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        fail "$path does not start with a time column"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $row has [llength $values] values, not [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$path line $row: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Read 'name value' lines that a deck echoes
proc measure::read_params {path} {
    if {![file readable $path]} {
        fail "no parameter file $path"
    }
    set in [open $path]
    set params [dict create]
    foreach line [split [read $in] "\n"] {
        if {[string trim $line] eq ""} continue
        lassign [regexp -all -inline {\S+} $line] name value
        if {![string is double -strict $value]} {
            close $in
            fail "$path: '$line' is no 'name number' pair"
        }
        dict set params $name $value
    }
    close $in
    return $params
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a sampled waveform at time t
proc measure::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "time $t lies outside the data"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Cosine and sine parts of one frequency bin over a window of whole periods
proc measure::phasor {times values frequency start stop} {
    variable pi
    set periods [expr {($stop - $start) * $frequency}]
    if {$stop <= $start || abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        fail "window $start to $stop holds $periods periods of $frequency Hz, not a whole number"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set points [list [list $start [value_at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [value_at $times $values $stop]]
    set real 0.0
    set imaginary 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set step [expr {$t1 - $t0}]
        set real [expr {$real + 0.5 * $step * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set imaginary [expr {$imaginary + 0.5 * $step * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        set t0 $t1
        set v0 $v1
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

# Amplitude of one frequency bin over a window of whole periods
proc measure::amplitude {times values frequency start stop} {
    lassign [phasor $times $values $frequency $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Times at which a waveform crosses a level in one direction
proc measure::crossings {times values level direction} {
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Smallest gap from the fall of one phase to the rise of the following phase
proc measure::phase_gap {times phases level start} {
    set count [llength $phases]
    if {$count < 2} {
        fail "a gap needs at least two phases"
    }
    set end [lindex $times end]
    set worst ""
    for {set n 0} {$n < $count} {incr n} {
        set next [expr {($n + 1) % $count + 1}]
        set falls [crossings $times [lindex $phases $n] $level fall]
        set rises [crossings $times [lindex $phases [expr {$next - 1}]] $level rise]
        if {[llength $falls] < 2} {
            fail "phase [expr {$n + 1}] falls fewer than twice"
        }
        if {[llength $rises] == 0} {
            fail "phase $next never rises"
        }

        # Pair each fall with the rise of the handover, which lies within a quarter period of it
        set period [expr {([lindex $falls end] - [lindex $falls 0]) / ([llength $falls] - 1)}]
        foreach fall $falls {
            if {$fall < $start} continue
            set nearest ""
            foreach rise $rises {
                if {$nearest eq "" || abs($rise - $fall) < abs($nearest - $fall)} {
                    set nearest $rise
                }
            }
            if {abs($nearest - $fall) > $period / 4} {
                if {$end - $fall < $period / 4} continue
                fail "phase $next does not rise within a quarter period of the fall of phase [expr {$n + 1}] at $fall s"
            }
            set gap [expr {$nearest - $fall}]
            if {$worst eq "" || $gap < $worst} {
                set worst $gap
            }
        }
    }
    if {$worst eq ""} {
        fail "no phase falls after $start s"
    }
    return $worst
}

# Shortest time that any pulse of any phase spends above a level
# A pulse runs from its rise through low to its fall through low; one that never reaches high counts as 0.
proc measure::phase_top {times phases high low start} {
    if {[llength $phases] == 0} {
        fail "a phase top needs at least one phase"
    }
    set worst ""
    set n 0
    foreach phase $phases {
        incr n
        set rises [crossings $times $phase $low rise]
        set falls [crossings $times $phase $low fall]
        set ups [crossings $times $phase $high rise]
        set downs [crossings $times $phase $high fall]
        set pulses 0
        foreach rise $rises {
            if {$rise < $start} continue
            set fall ""
            foreach candidate $falls {
                if {$candidate > $rise} {
                    set fall $candidate
                    break
                }
            }
            if {$fall eq ""} continue
            incr pulses

            # Time above high inside this pulse, from its first up-crossing to its last down-crossing
            set first ""
            set last ""
            foreach up $ups {
                if {$up > $rise && $up < $fall} {
                    set first $up
                    break
                }
            }
            foreach down $downs {
                if {$down > $rise && $down < $fall} {
                    set last $down
                }
            }
            set top [expr {$first ne "" && $last ne "" && $last > $first ? $last - $first : 0.0}]
            if {$worst eq "" || $top < $worst} {
                set worst $top
            }
        }
        if {$pulses == 0} {
            fail "phase $n has no whole pulse after $start s"
        }
    }
    return $worst
}

# Peak-to-peak of the difference of two runs, on the first run's time points
proc measure::difference_pp {times_a values_a times_b values_b start stop} {
    set low ""
    set high ""
    foreach t $times_a v $values_a {
        if {$t < $start || $t > $stop} continue
        set difference [expr {$v - [value_at $times_b $values_b $t]}]
        if {$low eq "" || $difference < $low} {set low $difference}
        if {$high eq "" || $difference > $high} {set high $difference}
    }
    if {$low eq ""} {
        fail "no sample between $start and $stop"
    }
    return [expr {$high - $low}]
}

# Change across the window of the line in a least-squares fit of a constant, a line and three harmonics
# The fit takes the mean of each of the window's LO periods, not the samples: a sine at a high harmonic
# of the window still leaks into a fitted slope, so the LO feedthrough is averaged out first.
proc measure::drift {times values frequency start stop blocks} {
    variable pi
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "window $start to $stop lies outside the data"
    }
    set length [expr {$stop - $start}]
    set width [expr {$length / $blocks}]

    # Mean of each block, by the trapezoid rule with the block edges interpolated
    set edges {}
    for {set m 0} {$m <= $blocks} {incr m} {
        lappend edges [expr {$start + $m * $width}]
    }
    set points {}
    set edge_index 0
    foreach t $times v $values {
        while {$edge_index <= $blocks && [lindex $edges $edge_index] <= $t} {
            set edge [lindex $edges $edge_index]
            lappend points [list $edge [value_at $times $values $edge] $edge_index]
            incr edge_index
        }
        if {$t > $start && $t < $stop && $t != [lindex $points end 0]} {
            lappend points [list $t $v -1]
        }
    }
    set means {}
    set sum 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1 edge
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        if {$edge >= 0} {
            lappend means [expr {$sum / $width}]
            set sum 0.0
        }
        set t0 $t1
        set v0 $v1
    }
    if {[llength $means] != $blocks} {
        fail "window $start to $stop gave [llength $means] block means, not $blocks"
    }

    # Normal equations of the fit over the block centres
    set size 8
    set gram [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set omega [expr {2.0 * $pi * $frequency}]
    for {set m 0} {$m < $blocks} {incr m} {
        set offset [expr {($m + 0.5) * $width}]
        set phase [expr {$omega * $offset}]
        set basis [list 1.0 [expr {$offset / $length - 0.5}] \
            [expr {cos($phase)}] [expr {sin($phase)}] \
            [expr {cos(2.0 * $phase)}] [expr {sin(2.0 * $phase)}] \
            [expr {cos(3.0 * $phase)}] [expr {sin(3.0 * $phase)}]]
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * [lindex $means $m]}]
            for {set j 0} {$j < $size} {incr j} {
                lset gram $i $j [expr {[lindex $gram $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }

    # Solve by elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $gram $row $column]) > abs([lindex $gram $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $gram $pivot $column]) < 1e-9} {
            fail "$blocks blocks are too few to fit a line and three harmonics"
        }
        if {$pivot != $column} {
            set swap [lindex $gram $pivot]
            lset gram $pivot [lindex $gram $column]
            lset gram $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $gram $row $column] / [lindex $gram $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset gram $row $j [expr {[lindex $gram $row $j] - $factor * [lindex $gram $column $j]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $gram $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $gram $row $row]}]
    }
    return [expr {abs([lindex $solution 1])}]
}

# IF amplitude by one bin, refused unless the window holds the IF tone
# The bins at 2 IF and 3 IF and the drift across the window must each be 20 dB or more below the IF bin.
proc measure::if_tone {times values fif start stop name {blocks 20}} {
    set first [amplitude $times $values $fif $start $stop]
    set second [amplitude $times $values [expr {2.0 * $fif}] $start $stop]
    set third [amplitude $times $values [expr {3.0 * $fif}] $start $stop]
    set drift [drift $times $values $fif $start $stop $blocks]
    set bins [format "IF %.4g mV, 2 IF %.4g mV, 3 IF %.4g mV, drift %.4g mV" \
        [expr {1e3 * $first}] [expr {1e3 * $second}] [expr {1e3 * $third}] [expr {1e3 * $drift}]]
    if {$first <= 0} {
        fail "$name holds no IF tone between $start and $stop s ($bins)"
    }
    set levels [dict create if2 [expr {$second / $first}] if3 [expr {$third / $first}] if_drift [expr {$drift / $first}]]
    set faults {}
    dict for {part ratio} $levels {
        if {$ratio > 0.1} {
            lappend faults [format "%s at %.1f dB" [string map {if2 "2 IF" if3 "3 IF" if_drift drift} $part] [expr {20.0 * log10($ratio)}]]
        }
    }
    if {[llength $faults]} {
        fail "$name between $start and $stop s is not the IF tone: [join $faults {, }] from the IF bin, limit -20 dB ($bins)"
    }
    return [list $first $levels]
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        fail "ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Print the tone check's levels below the IF bin
proc measure::tone_levels {levels {prefix ""}} {
    dict for {part ratio} $levels {
        puts [format "%s%s_db = %.2f" $prefix $part [db [expr {max($ratio, 1e-10)}]]]
    }
}

# Conversion gain: IF output over RF port voltage, one IF period ending at the last sample
proc measure::conversion {folder} {
    set params [read_params $folder/params.txt]
    set table [read_table $folder/conversion.txt]
    set flo [dict get $params flo]
    set fif [expr {$flo / 20.0}]
    set frf [expr {15.0 * $flo + $fif}]
    set times [column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - 1.0 / $fif}]
    set port_wave [column $table v(rf_in)]
    set output_wave [column $table vout]
    set port [amplitude $times $port_wave $frf $start $stop]
    lassign [if_tone $times $output_wave $fif $start $stop vout] output levels
    puts [format "rf_port_mv = %.6g" [expr {1e3 * $port}]]
    puts [format "if_out_mv = %.6g" [expr {1e3 * $output}]]
    tone_levels $levels
    puts [format "gain_db = %.4f" [db [expr {$output / $port}]]]
}

# Phase gap at 0.3 vdd after the counter has settled
proc measure::phases {folder} {
    set params [read_params $folder/params.txt]
    set table [read_table $folder/phases.txt]
    set phases {}
    for {set n 1} {$n <= 6} {incr n} {
        lappend phases [column $table ph$n]
    }
    set vdd [dict get $params vdd]
    set gap [phase_gap [column $table time] $phases [expr {0.3 * $vdd}] [dict get $params tsettle]]
    puts [format "gap_ps = %.3f" [expr {1e12 * $gap}]]
    set top [phase_top [column $table time] $phases [expr {0.9 * $vdd}] [expr {0.3 * $vdd}] [dict get $params tsettle]]
    puts [format "top_ps = %.3f" [expr {1e12 * $top}]]
}

# Supply ripple at the output: difference of the runs with and without ripple
proc measure::ripple {folder} {
    set params [read_params $folder/params.txt]
    set quiet [read_table $folder/quiet.txt]
    set rippled [read_table $folder/rippled.txt]
    set pp [difference_pp [column $rippled time] [column $rippled vout] [column $quiet time] [column $quiet vout] \
        [dict get $params tstart] [lindex [column $rippled time] end]]
    puts [format "ripple_uv = %.4g" [expr {1e6 * $pp}]]
    puts [format "rejection_db = %.3f" [db [expr {0.02 / $pp}]]]
    # From 5 ns before the ripple starts: at the slow corners the ring starts about 3 ns after its release
    lassign [ring_faults $folder/rings.txt [dict get $params vdd] [dict get $params flo] \
        [expr {[dict get $params tstart] - 5e-9}]] edges faults
    puts "ring_edges = $edges"
    puts "ring_faults = $faults"
}

# Ring state just before each rising clock edge after start, as a list of strings, one character a stage
# A stage between 40 and 60 % of vdd reads as x.
proc measure::ring_states {table clock stages vdd {start -1}} {
    set times [column $table time]
    set clk [column $table $clock]
    set columns {}
    foreach stage $stages {
        lappend columns [column $table $stage]
    }
    set states {}
    foreach edge [crossings $times $clk [expr {$vdd / 2.0}] rise] {
        if {$edge - 1e-12 < $start} continue
        set state ""
        foreach values $columns {
            set level [value_at $times $values [expr {$edge - 1e-12}]]
            if {$level > 0.6 * $vdd} {
                append state 1
            } elseif {$level < 0.4 * $vdd} {
                append state 0
            } else {
                append state x
            }
        }
        lappend states $state
    }
    return $states
}

# Clock periods in which a ring does not hold exactly one token, from start to the end of the run
# A period that is missing from 6 f_LO counts as one too, so a stopped clock cannot pass.
proc measure::ring_faults {path vdd flo start} {
    set table [read_table $path]
    set prefix v(xdut.xclockgen.
    set clock ${prefix}clk_ring)
    set six [ring_states $table $clock [lmap n {1 2 3 4 5 6} {string cat $prefix q $n )}] $vdd $start]
    set three [ring_states $table $clock [lmap n {1 2 3} {string cat $prefix w $n )}] $vdd $start]
    set faults 0
    foreach q $six w $three {
        if {[regexp -all 1 $q] != 1 || [string first x $q] >= 0 || [regexp -all 1 $w] != 1 || [string first x $w] >= 0} {
            incr faults
        }
    }
    set edges [llength $six]
    set expected [expr {int(floor(([lindex [column $table time] end] - $start) * 6.0 * $flo)) - 1}]
    if {$edges < $expected} {
        incr faults [expr {$expected - $edges}]
    }
    return [list $edges $faults]
}

# Reflection at the RF port over one IF period ending at the last sample
# The waves are a = (v + z0 i)/2 and b = (v - z0 i)/2, with i flowing into the port. The switches
# throw back 15 f_LO and the image at 15 f_LO - IF, so the window must hold whole periods of RF, LO
# and IF. The bins at 15 f_LO +- 2 IF hold no product of a small tone: they show LO kickback that is
# still settling, which leaks into the RF bin beside it, and each must be 20 dB below b or 40 dB below a.
proc measure::reflection {folder} {
    set params [read_params $folder/params.txt]
    set table [read_table $folder/match.txt]
    foreach name {flo emf z0} {
        if {![dict exists $params $name]} {
            fail "$folder/params.txt has no $name"
        }
    }
    set flo [dict get $params flo]
    set z0 [dict get $params z0]
    set fif [expr {$flo / 20.0}]
    set frf [expr {15.0 * $flo + $fif}]
    set times [column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - 1.0 / $fif}]
    if {$start < [lindex $times 0]} {
        fail "$folder/match.txt holds less than one IF period"
    }
    set voltage [column $table v(rf_in)]
    set current [column $table i(vsense)]

    # The switches must run at f_LO through the window: one rise of phase 1 per LO period
    if {![dict exists $params vdd]} {
        fail "$folder/params.txt has no vdd"
    }
    set rises {}
    foreach rise [crossings $times [column $table v(xdut.xcore.ph1)] [expr {0.5 * [dict get $params vdd]}] rise] {
        if {$rise >= $start && $rise < $stop} {
            lappend rises $rise
        }
    }
    if {[llength $rises] != 20} {
        fail "phase 1 rises [llength $rises] times in the window, not once in each of its 20 LO periods"
    }
    foreach early [lrange $rises 0 end-1] late [lrange $rises 1 end] {
        if {abs(($late - $early) * $flo - 1.0) > 0.02} {
            fail [format "phase 1 rises %.1f ps apart at %.4g s, not one LO period" [expr {1e12 * ($late - $early)}] $early]
        }
    }
    set reflected [lmap v $voltage i $current {expr {$v - $z0 * $i}}]

    # Incident and reflected phasors at RF
    lassign [phasor $times $voltage $frf $start $stop] v_re v_im
    lassign [phasor $times $current $frf $start $stop] i_re i_im
    set a_re [expr {0.5 * ($v_re + $z0 * $i_re)}]
    set a_im [expr {0.5 * ($v_im + $z0 * $i_im)}]
    set b_re [expr {0.5 * ($v_re - $z0 * $i_re)}]
    set b_im [expr {0.5 * ($v_im - $z0 * $i_im)}]
    set incident [expr {hypot($a_re, $a_im)}]
    set reflected_rf [expr {hypot($b_re, $b_im)}]

    # The incident wave must be the source's own, half its EMF
    set expected [expr {0.5 * [dict get $params emf]}]
    if {abs($incident / $expected - 1.0) > 0.02} {
        fail [format "incident wave %.4g mV at %.6g GHz is not half the source EMF (%.4g mV)" \
            [expr {1e3 * $incident}] [expr {1e-9 * $frf}] [expr {1e3 * $expected}]]
    }

    # Neighbouring bins of b, clear of every product of the tone
    set leak 0.0
    foreach offset {-2 2} {
        set bin [expr {15.0 * $flo + $offset * $fif}]
        set level [expr {0.5 * [amplitude $times $reflected $bin $start $stop]}]
        set leak [expr {max($leak, $level)}]
    }
    if {$leak > 0.1 * $reflected_rf && $leak > 0.01 * $incident} {
        fail [format "reflected wave is not settled: bins at 15 f_LO +- 2 IF reach %.1f dB of b and %.1f dB of a" \
            [db [expr {$leak / $reflected_rf}]] [db [expr {$leak / $incident}]]]
    }
    return [dict create frf $frf incident $incident reflected $reflected_rf \
        s11_db [db [expr {$reflected_rf / $incident}]] \
        phase_deg [expr {180.0 / acos(-1.0) * atan2($a_im * $b_re - $a_re * $b_im, $a_re * $b_re + $a_im * $b_im)}] \
        leak_db [db [expr {max($leak, 1e-15) / $incident}]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
    if {$command ni {conversion phases ripple}} {
        puts stderr "usage: measure.tcl conversion|phases|ripple ?FOLDER?"
        exit 2
    }
    puts "measure: $command in $folder"
    if {[catch {measure::$command $folder} message]} {
        puts stderr $message
        exit 1
    }
}
