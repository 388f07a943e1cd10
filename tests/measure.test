# Measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Sample a function of t on a uniform grid
proc sampled {stop step body} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# Trapezoid phase: high from rise to fall with 10 ps edges, repeating
# At 0.36 V a rise is seen 3 ps after its start and a fall 7 ps after its start, so a gap reads 4 ps short of the edge starts.
proc phase_wave {t rise fall period} {
    set t [expr {fmod($t, $period)}]
    set edge 10e-12
    if {$t < $rise || $t > $fall + $edge} {return 0.0}
    if {$t < $rise + $edge} {return [expr {1.2 * ($t - $rise) / $edge}]}
    if {$t < $fall} {return 1.2}
    return [expr {1.2 * (1.0 - ($t - $fall) / $edge)}]
}

test amplitude-known "one bin of a tone beside a dc offset and another tone" -body {
    lassign [sampled 4e-9 1e-12 {expr {0.1 + 0.37 * sin(2*acos(-1)*1e9*$t + 0.4) + 0.2 * cos(2*acos(-1)*2e9*$t)}}] times values
    format %.4f [measure::amplitude $times $values 1e9 1e-9 4e-9]
} -result 0.3700

test amplitude-other-bin "the other tone, at its own bin" -body {
    lassign [sampled 4e-9 1e-12 {expr {0.1 + 0.37 * sin(2*acos(-1)*1e9*$t) + 0.2 * cos(2*acos(-1)*2e9*$t)}}] times values
    format %.4f [measure::amplitude $times $values 2e9 1e-9 4e-9]
} -result 0.2000

test amplitude-off-grid "window edges between samples" -body {
    lassign [sampled 4e-9 3e-12 {expr {0.05 * sin(2*acos(-1)*1e9*$t)}}] times values
    format %.4f [measure::amplitude $times $values 1e9 0.5005e-9 3.5005e-9]
} -result 0.0500

test amplitude-partial-window "a window of no whole number of periods fails" -body {
    lassign [sampled 4e-9 1e-12 {expr {sin(2*acos(-1)*1e9*$t)}}] times values
    measure::amplitude $times $values 1e9 1e-9 3.5e-9
} -returnCodes error -match glob -result "*not a whole number*"

test amplitude-outside "a window beyond the data fails" -body {
    lassign [sampled 2e-9 1e-12 {expr {sin(2*acos(-1)*1e9*$t)}}] times values
    measure::amplitude $times $values 1e9 0 3e-9
} -returnCodes error -match glob -result "*outside the data*"

test gap-worst-first "worst gap found when it comes first" -body {
    set period 1.2e-9
    set step 0.5e-12
    set times {}
    foreach name {p1 p2 p3} {set $name {}}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend p1 [phase_wave $t 0.010e-9 0.390e-9 $period]
        lappend p2 [phase_wave $t 0.397e-9 0.790e-9 $period]
        lappend p3 [phase_wave $t 0.802e-9 1.190e-9 $period]
    }
    format %.2f [expr {1e12 * [measure::phase_gap $times [list $p1 $p2 $p3] 0.36 0]}]
} -result 3.00

test gap-worst-last "worst gap found when it comes last" -body {
    set period 1.2e-9
    set step 0.5e-12
    set times {}
    foreach name {p1 p2 p3} {set $name {}}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend p1 [phase_wave $t 0.010e-9 0.390e-9 $period]
        lappend p2 [phase_wave $t 0.402e-9 0.790e-9 $period]
        lappend p3 [phase_wave $t 0.797e-9 1.190e-9 $period]
    }
    format %.2f [expr {1e12 * [measure::phase_gap $times [list $p1 $p2 $p3] 0.36 0]}]
} -result 3.00

test gap-overlap "overlapping phases give a negative gap" -body {
    set period 1.2e-9
    set step 0.5e-12
    set times {}
    foreach name {p1 p2 p3} {set $name {}}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend p1 [phase_wave $t 0.010e-9 0.390e-9 $period]
        lappend p2 [phase_wave $t 0.380e-9 0.790e-9 $period]
        lappend p3 [phase_wave $t 0.802e-9 1.190e-9 $period]
    }
    format %.2f [expr {1e12 * [measure::phase_gap $times [list $p1 $p2 $p3] 0.36 0]}]
} -result -14.00

test gap-missing-rise "a phase that stops rising fails" -body {
    set times {}
    set p1 {}
    set p2 {}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        lappend p1 [phase_wave $t 0.010e-9 0.390e-9 1.2e-9]
        lappend p2 [expr {$t < 1.5e-9 ? [phase_wave $t 0.397e-9 0.790e-9 1.2e-9] : 0.0}]
    }
    measure::phase_gap $times [list $p1 $p2] 0.36 0
} -returnCodes error -match glob -result "*does not rise*"

test gap-one-phase "a single phase fails" -body {
    measure::phase_gap {0 1} [list {0 1}] 0.36 0
} -returnCodes error -match glob -result "*at least two phases*"

test difference-pp "difference of two runs on different grids" -body {
    lassign [sampled 2e-9 1e-12 {expr {0.3 + 0.001 * sin(2*acos(-1)*1e9*$t)}}] ta va
    lassign [sampled 2e-9 1.5e-12 {expr {0.3}}] tb vb
    format %.6f [measure::difference_pp $ta $va $tb $vb 0.5e-9 1.99e-9]
} -result 0.002000

test difference-order "the order of the runs does not change the size" -body {
    lassign [sampled 2e-9 1e-12 {expr {0.3 + 0.001 * sin(2*acos(-1)*1e9*$t) + 0.0005 * sin(2*acos(-1)*3e9*$t)}}] ta va
    lassign [sampled 2e-9 1e-12 {expr {0.3}}] tb vb
    expr {abs([measure::difference_pp $ta $va $tb $vb 0 2e-9] - [measure::difference_pp $tb $vb $ta $va 0 2e-9]) < 1e-12}
} -result 1

test table-missing "a missing data file fails" -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no data file*"

test table-garbled "a garbled data line fails" -body {
    measure::read_table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result "*line 3*"

test table-no-time "a table without a time column fails" -body {
    measure::read_table [file join $cases no_time_table.txt]
} -returnCodes error -match glob -result "*time column*"

test conversion-known "conversion gain of a synthetic run" -setup {
    set folder [makeDirectory conversion_case]
    set out [open $folder/params.txt w]
    puts $out "flo 7E+08"
    close $out
    set out [open $folder/conversion.txt w]
    puts $out " time v(rf_in) vout"
    set flo 7e8
    set fif [expr {$flo / 20}]
    set frf [expr {15 * $flo + $fif}]
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 1e-12}]
        puts $out [format "%.6e %.8e %.8e" $t [expr {0.00316 * sin(2*$pi*$frf*$t)}] \
            [expr {0.0063 * sin(2*$pi*$fif*$t + 1) + 0.001 * sin(2*$pi*$frf*$t)}]]
    }
    close $out
} -body {
    measure::conversion $folder
} -cleanup {
    removeDirectory conversion_case
} -output "rf_port_mv = 3.16\nif_out_mv = 6.3\ngain_db = 5.9931\n"

test conversion-no-params "a run without its parameter file fails" -setup {
    set folder [makeDirectory conversion_empty]
} -body {
    measure::conversion $folder
} -cleanup {
    removeDirectory conversion_empty
} -returnCodes error -match glob -result "*no parameter file*"

cleanupTests
