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

# Three phases of trapezoids with 10 ps edges: a pulse from rise to fall stays above 0.9 of 1.2 V
# from rise + 9 ps to fall + 1 ps
proc top_case {falls} {
    set times {}
    foreach name {p1 p2 p3} {set $name {}}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        foreach name {p1 p2 p3} rise {0.010e-9 0.410e-9 0.810e-9} fall $falls {
            lappend $name [phase_wave $t $rise $fall 1.2e-9]
        }
    }
    return [list $times [list $p1 $p2 $p3]]
}

test top-known "time above 0.9 vdd of equal pulses" -body {
    lassign [top_case {0.390e-9 0.790e-9 1.190e-9}] times phases
    format %.2f [expr {1e12 * [measure::phase_top $times $phases 1.08 0.36 0]}]
} -result 372.00

test top-shortest-first "shortest top found when it comes first" -body {
    lassign [top_case {0.150e-9 0.790e-9 1.190e-9}] times phases
    format %.2f [expr {1e12 * [measure::phase_top $times $phases 1.08 0.36 0]}]
} -result 132.00

test top-shortest-last "shortest top found when it comes last" -body {
    lassign [top_case {0.390e-9 0.790e-9 0.950e-9}] times phases
    format %.2f [expr {1e12 * [measure::phase_top $times $phases 1.08 0.36 0]}]
} -result 132.00

test top-low-pulse "a pulse that never reaches the level counts as no top" -body {
    set times {}
    set p1 {}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        lappend p1 [expr {0.8 * [phase_wave $t 0.010e-9 0.390e-9 1.2e-9]}]
    }
    format %.2f [expr {1e12 * [measure::phase_top $times [list $p1] 1.08 0.36 0]}]
} -result 0.00

test top-no-pulse "a phase with no pulse after the start fails" -body {
    lassign [top_case {0.390e-9 0.790e-9 1.190e-9}] times phases
    measure::phase_top $times $phases 1.08 0.36 3e-9
} -returnCodes error -match glob -result "*no whole pulse*"

test top-no-phase "no phases fails" -body {
    measure::phase_top {0 1} {} 1.08 0.36 0
} -returnCodes error -match glob -result "*at least one phase*"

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

# Output of a synthetic run at f_LO 0.7 GHz, 30 ns at 1 ps: the IF tone of 6.3 mV, an offset and LO feedthrough at 3 f_LO
# Extra terms are added to the tone; the window is the last IF period.
set fif 35e6
proc if_run {extra} {
    set body "expr {0.0063 * sin(2*acos(-1)*35e6*\$t + 1) + 0.0015 + 0.002 * sin(2*acos(-1)*2.1e9*\$t + 0.5) + $extra}"
    return [sampled 30e-9 1e-12 $body]
}
proc if_check {extra} {
    lassign [if_run $extra] times values
    set stop [lindex $times end]
    return [measure::if_tone $times $values 35e6 [expr {$stop - 1 / 35e6}] $stop vout]
}

test drift-known "drift of a ramp under a tone and LO feedthrough" -body {
    lassign [if_run {0.004 * $t / (1 / 35e6)}] times values
    format %.4f [expr {1e3 * [measure::drift $times $values $fif [expr {30e-9 - 1 / $fif}] 30e-9 20]}]
} -result 4.0000

test drift-falling "a falling ramp gives the same drift" -body {
    lassign [if_run {-0.004 * $t / (1 / 35e6)}] times values
    format %.4f [expr {1e3 * [measure::drift $times $values $fif [expr {30e-9 - 1 / $fif}] 30e-9 20]}]
} -result 4.0000

test drift-outside "a drift window beyond the data fails" -body {
    lassign [if_run 0] times values
    measure::drift $times $values $fif 10e-9 [expr {10e-9 + 1 / $fif}] 20
} -returnCodes error -match glob -result "*outside the data*"

test tone-clean "a clean tone passes with its amplitude" -body {
    lassign [if_check 0] amplitude levels
    format "%.4f mV, [dict size $levels] levels under -40 dB: %d" [expr {1e3 * $amplitude}] \
        [expr {max([dict get $levels if2], [dict get $levels if3], [dict get $levels if_drift]) < 0.01}]
} -result "6.3000 mV, 3 levels under -40 dB: 1"

test tone-near-limit "harmonics and drift 26 dB down pass" -body {
    lassign [if_check {0.00032 * sin(2*acos(-1)*70e6*$t) + 0.00032 * cos(2*acos(-1)*105e6*$t) + 0.00032 * $t / (1 / 35e6)}] amplitude levels
    dict for {part ratio} $levels {
        lappend parts $part [format %.1f [expr {20 * log10($ratio)}]]
    }
    set parts
} -result {if2 -27.0 if3 -25.1 if_drift -25.8}

test tone-ramp "the tone on a ramp fails" -body {
    if_check {0.0019 * $t / (1 / 35e6)}
} -returnCodes error -match glob -result "*vout between * s is not the IF tone: drift at -10.2 dB from the IF bin, limit -20 dB (IF * mV, 2 IF * mV, 3 IF * mV, drift 1.9 mV)"

test tone-second "a strong second harmonic fails" -body {
    if_check {0.00126 * sin(2*acos(-1)*70e6*$t)}
} -returnCodes error -match glob -result "*not the IF tone: 2 IF at -14.0 dB from the IF bin*"

test tone-third "a strong third harmonic fails" -body {
    if_check {0.00126 * sin(2*acos(-1)*105e6*$t + 2)}
} -returnCodes error -match glob -result "*not the IF tone: 3 IF at -14.0 dB from the IF bin*"

test tone-broken-ring "a drifting output of a ring that lost its token fails" -body {
    if_check {0.0886 * sin(2*acos(-1)*17.5e6*$t) + 0.0162 * sin(2*acos(-1)*70e6*$t) + 0.0105 * sin(2*acos(-1)*105e6*$t)}
} -returnCodes error -match glob -result "*not the IF tone: 2 IF at *, 3 IF at *, drift at *"

test tone-silent "an output without a tone fails" -body {
    lassign [sampled 30e-9 1e-12 {expr {0.0}}] times values
    measure::if_tone $times $values $fif [expr {30e-9 - 1 / $fif}] 30e-9 vout
} -returnCodes error -match glob -result "*no IF tone*"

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
} -match glob -output "rf_port_mv = 3.16\nif_out_mv = 6.3\nif2_db = *\nif3_db = *\nif_drift_db = *\ngain_db = 5.9931\n"

test conversion-no-params "a run without its parameter file fails" -setup {
    set folder [makeDirectory conversion_empty]
} -body {
    measure::conversion $folder
} -cleanup {
    removeDirectory conversion_empty
} -returnCodes error -match glob -result "*no parameter file*"

test conversion-ramp "a run whose output drifts gives no gain" -setup {
    set folder [makeDirectory conversion_ramp]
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
            [expr {0.0063 * sin(2*$pi*$fif*$t + 1) + 0.05 * $t / 40e-9}]]
    }
    close $out
} -body {
    measure::conversion $folder
} -cleanup {
    removeDirectory conversion_ramp
} -returnCodes error -output "" -match glob -result "*not the IF tone: * drift at *"

test conversion-garbled "a run with a garbled output sample fails" -body {
    measure::conversion [file join $cases conversion_garbled]
} -returnCodes error -match glob -result "*conversion.txt line 4: '\**' is not a number"

test conversion-no-output "a run without the output column fails" -body {
    measure::conversion [file join $cases conversion_no_vout]
} -returnCodes error -match glob -result "*no column vout*"

test conversion-no-data "a run without its data file fails" -body {
    measure::conversion [file join $cases conversion_missing]
} -returnCodes error -match glob -result "*no parameter file*"

# Synthetic port run: a tone reflected by gamma at a phase, LO kickback at 15 f_LO, phase 1 at f_LO
proc write_match_run {folder gamma phase kick {phase_period 1.0}} {
    global pi
    set out [open $folder/params.txt w]
    puts $out "flo 7E+08\nemf 0.02\nz0 50\nvdd 1.2"
    close $out
    set out [open $folder/match.txt w]
    puts $out " time v(rf_in) i(vsense) v(xdut.xcore.ph1)"
    set flo 7e8
    set frf [expr {15 * $flo + $flo / 20}]
    for {set i 0} {$i <= 16000} {incr i} {
        set t [expr {$i * 2e-12}]
        set incident [expr {0.01 * cos(2*$pi*$frf*$t)}]
        set reflected [expr {$gamma * 0.01 * cos(2*$pi*$frf*$t + $phase) + $kick * cos(2*$pi*15*$flo*$t)}]
        set clock [expr {fmod($t * $flo / $phase_period, 1.0) < 1.0 / 6 ? 1.2 : 0.0}]
        puts $out [format "%.6e %.8e %.8e %.2f" $t [expr {$incident + $reflected}] [expr {($incident - $reflected) / 50}] $clock]
    }
    close $out
}

test reflection-known "S11 of a synthetic port run beside LO kickback" -setup {
    set folder [makeDirectory match_case]
    write_match_run $folder 0.1 0.7 0.005
} -body {
    set result [measure::reflection $folder]
    format "%.2f %.1f" [dict get $result s11_db] [dict get $result phase_deg]
} -cleanup {
    removeDirectory match_case
} -result "-20.00 40.1"

test reflection-stopped-clock "a run whose phases divide wrongly gives no S11" -setup {
    set folder [makeDirectory match_stopped]
    write_match_run $folder 0.1 0.7 0.005 2.0
} -body {
    measure::reflection $folder
} -cleanup {
    removeDirectory match_stopped
} -returnCodes error -match glob -result "*phase 1 rises 10 times*"

test reflection-no-params "a run without its parameter file fails" -setup {
    set folder [makeDirectory match_empty]
} -body {
    measure::reflection $folder
} -cleanup {
    removeDirectory match_empty
} -returnCodes error -match glob -result "*no parameter file*"

# rings.txt of the ripple bench: clk_ring at 4.2 GHz, 50 % high, and the two rings' stages, each
# state holding from 60 ps after a rising edge; state_at is a body of n that gives "q1..q6 w1..w3" for period n.
# 40 periods from 2 ns hold 31 rising edges, and the check expects 30.
proc write_rings {path periods state_at {stop_after -1}} {
    set vdd 1.08
    set period [expr {1.0 / 4.2e9}]
    set out [open $path w]
    set prefix v(xdut.xclockgen.
    puts $out "time ${prefix}clk_ring) [join [lmap n {q1 q2 q3 q4 q5 q6 w1 w2 w3} {string cat $prefix $n )}] { }]"
    set steps [expr {int($periods * $period / 5e-12)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 5e-12}]
        set n [expr {int($t / $period)}]
        set clk [expr {fmod($t, $period) < 0.5 * $period ? $vdd : 0.0}]
        if {$stop_after >= 0 && $n >= $stop_after} {set clk 0.0}
        set index [expr {max(0, int(($t - 60e-12) / $period))}]
        set bits [apply [list n $state_at] $index]
        puts $out "$t $clk [join [lmap b [split $bits {}] {expr {$b ? $vdd : 0.0}}] { }]"
    }
    close $out
}

proc one_hot {n} {
    set q [string replace 000000 [expr {$n % 6}] [expr {$n % 6}] 1]
    set w [string replace 000 [expr {$n % 3}] [expr {$n % 3}] 1]
    return $q$w
}

test ring-faults-one-hot "two one-hot rings give no fault" -setup {
    set path [makeFile {} rings_one_hot.txt]
    write_rings $path 40 {one_hot $n}
} -body {
    measure::ring_faults $path 1.08 7e8 2e-9
} -cleanup {
    removeFile rings_one_hot.txt
} -result {31 0}

test ring-faults-lost "rings that lose their tokens count every empty period" -setup {
    set path [makeFile {} rings_lost.txt]
    write_rings $path 40 {if {$n < 20} {one_hot $n} else {string repeat 0 9}}
} -body {
    measure::ring_faults $path 1.08 7e8 2e-9
} -cleanup {
    removeFile rings_lost.txt
} -result {31 19}

test ring-faults-stopped "a clock that stops counts its missing periods" -setup {
    set path [makeFile {} rings_stopped.txt]
    write_rings $path 40 {one_hot $n} 25
} -body {
    measure::ring_faults $path 1.08 7e8 2e-9
} -cleanup {
    removeFile rings_stopped.txt
} -result {16 14}

cleanupTests
