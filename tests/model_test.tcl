#!/usr/bin/env tclsh
# Real-number model tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model.tcl]
set cases [file join $here cases model]
set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {$condition} {
        incr passed
        puts "model_test: pass  $name ($detail)"
    } else {
        incr failed
        puts "model_test: FAIL  $name ($detail)"
    }
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Run a case, or count the run itself as a failure
proc figures {name params args} {
    global failed
    if {[catch {model::run $params {*}$args} result]} {
        incr failed
        puts "model_test: FAIL  $name (no figures: $result)"
        return {}
    }
    return $result
}

# Known answers of one path, f_LO 0.7 GHz, IF 35 MHz, window T_LO/6, no delay
# Route 1 is the closed-form H_k of the frequency form. Route 2 integrates the
# path capacitor step by step under e^(j 2 pi f t) until it has settled and takes
# the Fourier coefficient at f + k f_LO over one LO period.
set known {
    known_100_1p 0.170 0.171
    known_100_2p 0.135 {}
    known_60_5p 0.123 {}
    known_1k_10p 0.0096 {}
}
foreach {case h15 h14} $known {
    puts "model_test: $case"
    set result [figures $case [file join $cases $case.txt] +mode=direct]
    if {$result eq {}} continue
    set formula [dict get $result h15]
    set direct [dict get $result h15_td]
    check "$case |H_-15| closed form" [close_to $formula $h15 0.01] "$formula against $h15"
    check "$case |H_-15| direct integration" [close_to $direct $h15 0.01] "$direct against $h15"
    check "$case |H_-15| routes agree" [close_to $direct $formula 0.001] "$direct against $formula"
    if {$h14 ne {}} {
        set formula [dict get $result h14]
        set direct [dict get $result h14_td]
        check "$case |H_-14| closed form" [close_to $formula $h14 0.01] "$formula against $h14"
        check "$case |H_-14| direct integration" [close_to $direct $h14 0.01] "$direct against $h14"
    }
}

# Six identical paths on the design pairing: k = -15 six times one path, k = -14 cancelled
puts "model_test: pairing"
set params [file join $cases known_100_1p.txt]
set result [figures pairing $params +mode=harmonics +kmin=-16 +kmax=6]
if {$result ne {}} {
    set h15 [dict get $result h15]
    check "design pairing passes k = -15" [close_to [dict get $result sum15] [expr {6 * $h15}] 1e-8] \
        "[dict get $result sum15] against 6 x $h15"
    check "design pairing cancels k = -14" [expr {[dict get $result sum14] < 1e-12}] [dict get $result sum14]
    check "design pairing reports the cancelled image at the 200 dB cap" \
        [expr {[dict get $result hr14_db] == 200.0}] "hr14_db [dict get $result hr14_db]"
    foreach k {-16 -13 -12 -11 -10 -8 -7 -5 -4 -2 -1 0 1 2 4 5 6} {
        set name [expr {$k < 0 ? "m[expr {-$k}]" : ($k > 0 ? "p$k" : "0")}]
        check "design pairing cancels k = $k" [expr {[dict get $result sum_$name] < 1e-12 * $h15}] [dict get $result sum_$name]
    }
    foreach k {-9 -3 3} {
        set name [expr {$k < 0 ? "m[expr {-$k}]" : "p$k"}]
        check "design pairing passes k = $k as six paths" \
            [close_to [dict get $result sum_$name] [expr {6 * [dict get $result h_$name]}] 1e-8] [dict get $result sum_$name]
    }
}

# Same-sign pairing (1,4), (2,5), (3,6): every odd k passes, k = 1 and 5 (mod 6) at four
# paths and k = 3 (mod 6) at two, and even k, -14 among them, still cancel
set result [figures same_sign $params +mode=harmonics +kmin=-16 +kmax=6 +pairing=same_sign]
if {$result ne {}} {
    foreach {k name paths} {1 p1 4 5 p5 4 -13 m13 4 -1 m1 4 -15 m15 2 -3 m3 2 -14 m14 0 -16 m16 0 2 p2 0} {
        set expected [expr {$paths * [dict get $result h_$name]}]
        set sum [dict get $result sum_$name]
        if {$paths == 0} {
            check "same-sign pairing cancels k = $k" [expr {$sum < 1e-12}] $sum
        } else {
            check "same-sign pairing passes k = $k as $paths paths" [close_to $sum $expected 1e-8] "$sum against $expected"
        }
    }
}

# One path's sampling edge 1 ps late: the image leaks by 2 pi 14 f_LO 1 ps
set result [figures skew [file join $cases skew_1ps.txt]]
if {$result ne {}} {
    set estimate [expr {20 * log10(6 * [dict get $result h15] / ([dict get $result h14] * 2 * acos(-1) * 14 * 0.7e9 * 1e-12))}]
    check "1 ps skew on path 4 gives the small-angle image" [expr {abs([dict get $result hr14_db] - $estimate) < 0.1}] \
        "hr14_db [dict get $result hr14_db] against $estimate"
}

# Time-domain form against the frequency form, at -40 dBm on the first-cut typical parameters
puts "model_test: transient"
set result [figures transient [file join $root model params tt.txt] +mode=transient +pin=-40]
if {$result ne {}} {
    check "time-domain gain matches the frequency form" \
        [expr {abs([dict get $result gain_td_db] - [dict get $result gain_db]) < 0.05}] \
        "[dict get $result gain_td_db] dB against [dict get $result gain_db] dB"
}

# Broken parameter files stop the model with the file and the line or name
puts "model_test: broken parameter files"
set image [model::compile]
foreach {case pattern} {
    absent {cannot open parameter file \S*absent.txt}
    garbled_number {garbled_number.txt line 14: c3_f is not a number: 1e-12x}
    garbled_unknown_name {garbled_unknown_name.txt line 33: unknown parameter zload_ohms}
    garbled_missing_name {garbled_missing_name.txt: parameter tau4_s is missing}
    garbled_negative_resistance {garbled_negative_resistance.txt: r2_ohm must be positive}
    garbled_extra_word {garbled_extra_word.txt line 31: expected 'name value', got 3 words}
} {
    set status [catch {exec vvp -n $image +params=[file join $cases $case.txt] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 0] : "NONE"}]
    check "$case exits non-zero" [expr {$code eq "CHILDSTATUS"}] "exit [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]"
    check "$case names the fault" [regexp -- $pattern $output] [string trim [lindex [split $output "\n"] 0]]
    check "$case is refused by model::run" [catch {model::run [file join $cases $case.txt]}] "model::run raised an error"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
