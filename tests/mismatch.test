# Mismatch bench measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model_mismatch.tcl]

set flo 7e8
set tlo [expr {1.0 / $flo}]
set tclk [expr {$tlo / 6}]
set vdd 1.2

# Level at t of a wave that crosses level at each of its edges, with 10 ps linear ramps
# edges: a sorted list of {time rise|fall}; the wave starts at the level opposite its first edge.
proc wave {t edges level} {
    global vdd
    set ramp 10e-12
    set high [expr {[lindex $edges 0 1] eq "fall"}]
    foreach edge $edges {
        lassign $edge time direction
        set rising [expr {$direction eq "rise"}]
        set lead [expr {($rising ? $level : $vdd - $level) / $vdd * $ramp}]
        set start [expr {$time - $lead}]
        if {$t < $start} break
        if {$t < $start + $ramp} {
            set share [expr {($t - $start) / $ramp}]
            return [expr {$vdd * ($rising ? $share : 1 - $share)}]
        }
        set high $rising
    }
    return [expr {$high ? $vdd : 0.0}]
}

# Write edges.txt and params.txt for a clock path with known stage delays
# Phase n's window ends at clk_ring edge n - 1 of each LO period, and phase n and phase n+3 share
# w and e; a phase in stopped runs for one period only.
proc write_run {folder ff driver last {stopped {}}} {
    global flo tlo tclk vdd
    set periods 2
    set tstop [expr {4 * $tlo}]
    set clk {}
    for {set k 0} {$k * $tclk < $tstop} {incr k} {
        lappend clk [list [expr {$k * $tclk + 20e-12}] rise] [list [expr {($k + 0.5) * $tclk + 20e-12}] fall]
    }
    set waves [dict create clk_ring [list $clk [expr {$vdd / 2}]]]
    foreach name {w1 w2 w3 e1 e2 e3 ph1 ph2 ph3 ph4 ph5 ph6} {
        set $name {}
    }
    for {set n 1} {$n <= 6} {incr n} {
        set pair [expr {($n - 1) % 3 + 1}]
        for {set m 0} {$m < 4} {incr m} {
            if {$n in $stopped && $m > 0} {
                continue
            }
            set up [expr {($m * 6 + $n - 2) * $tclk + 20e-12 + 85e-12}]
            set down [expr {($m * 6 + $n - 1) * $tclk + 20e-12 + [lindex $ff [expr {$n - 1}]]}]
            set e_rise [expr {$down + [lindex $driver [expr {$n - 1}]]}]
            lappend w$pair [list $up rise] [list $down fall]
            lappend e$pair [list [expr {$up + 40e-12}] fall] [list $e_rise rise]
            lappend ph$n [list [expr {$up + 60e-12}] rise] [list [expr {$e_rise + [lindex $last [expr {$n - 1}]]}] fall]
        }
    }
    foreach name {w1 w2 w3 e1 e2 e3} {
        dict set waves $name [list [set $name] [expr {$vdd / 2}]]
    }
    foreach name {ph1 ph2 ph3 ph4 ph5 ph6} {
        dict set waves $name [list [set $name] [expr {0.3 * $vdd}]]
    }
    set names {clk_ring w1 w2 w3 e1 e2 e3 ph1 ph2 ph3 ph4 ph5 ph6}
    set out [open $folder/edges.txt w]
    puts $out "time [join $names]"
    set times {}
    for {set i 0} {$i * 1e-12 < $tstop} {incr i} {
        lappend times [expr {$i * 1e-12}]
    }
    foreach t [lappend times $tstop] {
        set row [format %.6e $t]
        foreach name $names {
            lassign [dict get $waves $name] edges level
            append row [format " %.6f" [wave $t [lsort -real -index 0 $edges] $level]]
        }
        puts $out $row
    }
    close $out
    set out [open $folder/params.txt w]
    puts $out "vdd $vdd\nflo $flo\ntstop $tstop\nperiods $periods"
    close $out
}

set folder [makeDirectory mismatch_run]
set ff {93e-12 92e-12 91e-12 90e-12 89e-12 88e-12}
set driver {45e-12 46e-12 45e-12 44e-12 45e-12 45e-12}
set last {55e-12 54e-12 56e-12 56e-12 55e-12 55e-12}

test edges-stages "stage delays of each phase are found again" -body {
    write_run $folder $ff $driver $last
    set edges [mismatch::edges $folder]
    set found {}
    foreach n {1 4 6} {
        lappend found [format "%.2f/%.2f/%.2f" [expr {1e12 * [dict get $edges $n ff]}] \
            [expr {1e12 * [dict get $edges $n driver]}] [expr {1e12 * [dict get $edges $n last]}]]
    }
    set found
} -result {93.00/45.00/55.00 90.00/44.00/56.00 88.00/45.00/55.00}

test edges-figures "the stage contrasts add up to the skew" -body {
    write_run $folder $ff $driver $last
    set values [dict create gm_a 5e-3 gm_b 5e-3 gm_c 5e-3 gm_time 4e-10]
    foreach n {1 2 3 4 5 6} {
        dict set values cap$n 5e-13
    }
    set lines [mismatch::report [mismatch::edges $folder] $values]
    lsearch -all -inline -regexp $lines {^(skew1|skew6|ff|driver|last|skew|duty|cap|gm)_(ps|pct) }
} -result {{skew1_ps = 2.3333} {skew6_ps = -2.6667} {ff_ps = -3.6742} {driver_ps = -0.8165} {last_ps = 0.4082} {skew_ps = -4.0825} {duty_pct = -0.2858} {cap_pct = 0.00000} {gm_pct = 0.00000}}

test edges-stopped "a phase that stops falling fails" -body {
    write_run $folder $ff $driver $last 5
    mismatch::edges $folder
} -returnCodes error -match glob -result "*ph5 falls 0 times in the last 2 LO periods*"

test contrast-pairs "the pair contrast takes path n+3 less path n" -body {
    format %.4f [mismatch::pair_contrast {1 0 0 1 0 0}]
} -result 0.0000

test contrast-scale "one path late by 1 gives a contrast of 1 over root 6" -body {
    format %.4f [expr {[mismatch::pair_contrast {0 0 0 1 0 0}] * sqrt(6)}]
} -result 1.0000

test values-late "transconductances read after power-down fail" -body {
    set out [open $folder/values.txt w]
    puts $out "gm_a 5e-3\ngm_b 5e-3\ngm_c 5e-3\ngm_time 1e-9\ntail_a 6e-4\ntail_b 6e-4\ntail_c 6e-4"
    foreach n {1 2 3 4 5 6} {
        puts $out "cap$n 5e-13"
    }
    close $out
    mismatch::path_values $folder
} -returnCodes error -match glob -result "*after power-down ended*"

test values-missing "a missing path capacitance fails" -body {
    set out [open $folder/values.txt w]
    puts $out "gm_a 5e-3\ngm_b 5e-3\ngm_c 5e-3\ngm_time 4e-10\ncap1 5e-13"
    close $out
    mismatch::path_values $folder
} -returnCodes error -match glob -result "*has no cap2*"

test values-tail "a missing tail current fails" -body {
    set out [open $folder/values.txt w]
    puts $out "gm_a 5e-3\ngm_b 5e-3\ngm_c 5e-3\ngm_time 4e-10\ntail_a 6e-4\ntail_c 6e-4"
    foreach n {1 2 3 4 5 6} {
        puts $out "cap$n 5e-13"
    }
    close $out
    mismatch::path_values $folder
} -returnCodes error -match glob -result "*has no tail_b*"

cleanupTests
