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

# Two complex figures agree within a share of the expected one's magnitude
proc complex_close {re im expected_re expected_im tolerance} {
    return [expr {hypot($re - $expected_re, $im - $expected_im) <= $tolerance * hypot($expected_re, $expected_im)}]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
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

# Current of one path at the input frequency, driven through its 50 ohm switch alone: the closed
# form j 2 pi f C H_0 against the direct route's (x - v)/R at each step's middle, per volt at sw
puts "model_test: path current"
set result [figures current [file join $cases known_100_1p.txt] +mode=direct]
if {$result ne {}} {
    dict with result {}
    check "path current at 15 f_LO + IF, closed form" [complex_close $current15_re $current15_im 2.948e-3 0.8712e-3 0.01] \
        "$current15_re + j$current15_im S against 2.948e-3 + j0.8712e-3 S"
    check "path current at 15 f_LO + IF, routes agree" [complex_close $current15_td_re $current15_td_im $current15_re $current15_im 0.001] \
        "$current15_td_re + j$current15_td_im S against $current15_re + j$current15_im S"
}

# Known two-ports from a 50 ohm port into six such paths, whose admittance Y is six times the
# direct route's path current: through, where the port voltage is the sw voltage, 1 / (1 + 50 Y)
# per volt of EMF and the port sees 1/Y; 50 ohm in series, where sw is at 1 / (1 + 100 Y), the port
# sees 50 ohm + 1/Y and divides as 1/Y against 50 ohm
puts "model_test: known two-ports"
foreach {case series} {through 0 series_50 50} {
    set result [figures $case [file join $cases $case.txt] +mode=direct]
    if {$result eq {}} continue
    dict with result {}
    set admittance [list [expr {6 * $current15_td_re}] [expr {6 * $current15_td_im}]]
    set inverse [complex_divide {1 0} $admittance]
    set sw [complex_divide {1 0} [list [expr {1 + (50 + $series) * [lindex $admittance 0]}] [expr {(50 + $series) * [lindex $admittance 1]}]]]
    set impedance [list [expr {$series + [lindex $inverse 0]}] [lindex $inverse 1]]
    set port [complex_multiply $sw [complex_divide $impedance $inverse]]
    if {$series == 0} {
        check "through: the port voltage is the sw voltage" [expr {$vport_re == $vsw_re && $vport_im == $vsw_im}] \
            "$vport_re + j$vport_im against $vsw_re + j$vsw_im"
    }
    check "$case: sw voltage" [complex_close $vsw_re $vsw_im {*}$sw 0.002] "$vsw_re + j$vsw_im against [join $sw { + j}]"
    check "$case: port voltage" [complex_close $vport_re $vport_im {*}$port 0.002] "$vport_re + j$vport_im against [join $port { + j}]"
    check "$case: port impedance" [complex_close $zin_re $zin_im {*}$impedance 0.002] "$zin_re + j$zin_im ohm against [join $impedance { + j}] ohm"
    lassign $impedance z_re z_im
    set reflection [expr {10 * log10((($z_re - 50) ** 2 + $z_im ** 2) / (($z_re + 50) ** 2 + $z_im ** 2))}]
    check "$case: S11" [expr {abs($s11_db - $reflection) < 0.05}] "$s11_db dB against $reflection dB"
    check "$case: gain from the port voltage" [expr {abs($port_gain_db - ($gain_db - 20 * log10(2 * $vport))) < 1e-6}] \
        "$port_gain_db dB against [expr {$gain_db - 20 * log10(2 * $vport)}] dB"
    set port_impedance($case) [list $zin_re $zin_im]
}
if {[info exists port_impedance(through)] && [info exists port_impedance(series_50)]} {
    lassign $port_impedance(through) through_re through_im
    check "the series resistor adds exactly 50 ohm at the port" \
        [complex_close {*}$port_impedance(series_50) [expr {$through_re + 50}] $through_im 1e-6] \
        "[join $port_impedance(series_50) { + j}] ohm against [expr {$through_re + 50}] + j$through_im ohm"
}

# Time-domain form's port figures against the frequency form's, through the known two-port
set result [figures through_td [file join $cases through.txt] +mode=port]
if {$result ne {}} {
    dict with result {}
    check "time-domain gain from the port voltage matches the frequency form" [expr {abs($port_gain_td_db - $port_gain_db) < 0.05}] \
        "$port_gain_td_db dB against $port_gain_db dB"
    check "time-domain S11 matches the frequency form" [expr {abs($s11_td_db - $s11_db) < 0.1}] "$s11_td_db dB against $s11_db dB"
    check "time-domain port voltage matches the frequency form" [complex_close $vport_td_re $vport_td_im $vport_re $vport_im 0.002] \
        "$vport_td_re + j$vport_td_im against $vport_re + j$vport_im"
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

# Sampling edges 1 ps late. A delay d turns path n's phasor at harmonic k by 2 pi k f_LO d. At
# k = -14 paths n and n+3 carry the same phasor, so a delay common to both leaves the image
# cancelled, while on path n alone it leaves h14 * 2 pi 14 f_LO d of it, and the wanted tone is
# 6 h15: hr14 = 20 log10(6 h15 / (h14 2 pi 14 f_LO d)) = 39.71 dB on the 100 ohm, 1 pF paths.
# At k = -13 and -17 each pair passes 2 h_k and the three pairs cancel, so the common delay turns
# pair a's 2 h_k and leaves 2 h_k 2 pi k f_LO d: hr13 = 35.04 dB and hr17 = 35.05 dB.
puts "model_test: skew"
set theta [expr {2 * acos(-1) * 0.7e9 * 1e-12}]
foreach {case label} {skew_1ps "path 4 alone" skew_path1_1ps "path 1 alone"} {
    set result [figures $case [file join $cases $case.txt]]
    if {$result eq {}} continue
    set estimate [expr {20 * log10(6 * [dict get $result h15] / ([dict get $result h14] * 14 * $theta))}]
    check "1 ps skew on $label gives the small-angle image" [expr {abs([dict get $result hr14_db] - $estimate) < 0.1}] \
        "hr14_db [dict get $result hr14_db] against $estimate"
    check "1 ps skew on $label: the estimate is 39.71 dB" [expr {abs($estimate - 39.71) < 0.01}] $estimate
}
set result [figures skew_pair [file join $cases skew_pair_1ps.txt] +mode=transient]
if {$result ne {}} {
    check "1 ps skew common to paths 1 and 4 leaves the image cancelled" [expr {[dict get $result hr14_db] == 200.0}] \
        "hr14_db [dict get $result hr14_db]"
    check "the same in the time-domain form" [expr {[dict get $result hr14_td_db] == 200.0}] "hr14_td_db [dict get $result hr14_td_db]"
    foreach {k expected} {13 35.04 17 35.05} {
        set estimate [expr {20 * log10(6 * [dict get $result h15] / (2 * [dict get $result h$k] * $k * $theta))}]
        check "1 ps skew common to paths 1 and 4 gives the small-angle hr$k" \
            [expr {abs([dict get $result hr${k}_db] - $estimate) < 0.1 && abs($estimate - $expected) < 0.01}] \
            "hr${k}_db [dict get $result hr${k}_db] against $estimate, estimate against $expected"
        check "hr$k of the time-domain form matches the frequency form" \
            [expr {abs([dict get $result hr${k}_td_db] - [dict get $result hr${k}_db]) < 0.1}] \
            "[dict get $result hr${k}_td_db] dB against [dict get $result hr${k}_db] dB"
    }
}

# Time-domain form against the frequency form, at -40 dBm on the first-cut typical parameters
puts "model_test: transient"
set result [figures transient [file join $root model params tt.txt] +mode=port +pin=-40]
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
    garbled_twoport_partial {garbled_twoport_partial.txt: two-port entry 2 has 8 of its 9 values}
    garbled_twoport_and_rs {garbled_twoport_and_rs.txt: rs_ohm and vth_gain come from the two-port}
    garbled_twoport_missing_tone {garbled_twoport_missing_tone.txt: no two-port entry at 9835000000 Hz}
} {
    set status [catch {exec vvp -n $image +params=[file join $cases $case.txt] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 0] : "NONE"}]
    check "$case exits non-zero" [expr {$code eq "CHILDSTATUS"}] "exit [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]"
    check "$case names the fault" [regexp -- $pattern $output] [string trim [lindex [split $output "\n"] 0]]
    check "$case is refused by model::run" [catch {model::run [file join $cases $case.txt]}] "model::run raised an error"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
