#!/usr/bin/env tclsh
# Noise figure estimate

# This is an estimate: the baseband chain's own noise comes from .noise of the
# transistors, but the source and switch noise reach the output through the
# real-number model's kernel, not through the switches and the match.
# DSB noise factor over 1 to 100 MHz:
#   F = integral (N_source + N_switch) |G|^2 + N_chain  /  integral N_dsb |G|^2
# with N the model's densities at the pair-difference sum (every harmonic that
# folds onto the IF for N_source and N_switch, k = -15 and +15 for N_dsb), G the
# chain's gain from one pair's input to the output, and N_chain the output noise
# of the chain from .noise.

set root [pwd]
source [file join $root benches model_mismatch.tcl]

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

# Read a wrdata table: frequency, then value columns
proc read_columns {path count} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] "\n"]
    close $in
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            fail "$path: '$line' has [llength $values] columns, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$path: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        fail "$path holds no points"
    }
    return $rows
}

# Integrate over frequency by the trapezoid rule
proc integrate {frequencies values} {
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($f1 - $f0)}]
    }
    return $sum
}

if {[catch {set environment [deck::environment]} message]} {
    fail $message
}
dict with environment {}
set fmin 1e6
set fmax 100e6
set points 21
puts "noise: estimate at $corner in $folder"

# Model parameters from the clock path and block runs, as for model_agreement
set params $folder/model.txt
if {[catch {params::measure $folder $header $netlist $flo $params} message]} {
    fail $message
}

# Write the deck: bias, three pairs driven as one differential input, load, next stage
set deck [open $folder/noise.sp w]
puts $deck "* baseband chain noise for the noise figure estimate"
puts $deck ".include $header\n.include $netlist\n.include $root/benches/stimulus.spice"
puts $deck [string map [list @FMIN@ $fmin @FMAX@ $fmax] {
* Keep the Sparse solver: KLU gives wrong .noise results in this ngspice
.options sparse

vdd vdd 0 {vdd}
iref 0 ibias dc 50u
rref ibias 0 10meg
cref ibias 0 0.2p
xbias ibias vdd pbias vdd 0 hf_bias

* Each pair sees +0.5 V and -0.5 V from noiseless sources at the switch node's DC, 0 V
vin in 0 dc 0 ac 1
ep bb_p 0 in 0 0.5
en bb_n 0 in 0 -0.5
xgm_a bb_p bb_n pbias drain_p drain_n vdd 0 hf_gm
xgm_b bb_p bb_n pbias drain_p drain_n vdd 0 hf_gm
xgm_c bb_p bb_n pbias drain_p drain_n vdd 0 hf_gm
xload drain_p drain_n out_p out_n 0 hf_load
xnext out_p out_n next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Gain of the three pairs together, 1 V across each
ac dec 10 @FMIN@ @FMAX@
let gain = mag(v(out_p) - v(out_n))
wrdata gain.txt gain

* Output noise of the chain
noise v(out_p, out_n) vin dec 10 @FMIN@ @FMAX@
setplot noise1
wrdata onoise.txt onoise_spectrum
.endc
.end
}]
close $deck

# Run ngspice and refuse errors and the KLU solver
cd $folder
file delete -force gain.txt onoise.txt
if {[catch {exec ngspice -b noise.sp >& noise.log} message options]
        && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
    fail "ngspice failed ($message), see $folder/noise.log"
}
set in [open noise.log]
set log [read $in]
close $in
if {[regexp -line {^\s*(Error|ERROR|Fatal).*|.*no such vector.*|.*[Tt]imestep too small.*} $log line]} {
    fail "ngspice: [string trim $line] (see $folder/noise.log)"
}
if {[regexp -nocase {using klu} $log] || ![regexp -nocase {using sparse} $log]} {
    fail "ngspice did not report the Sparse solver (see $folder/noise.log)"
}
set gain_rows [read_columns gain.txt 2]
set noise_rows [read_columns onoise.txt 2]
if {[llength $gain_rows] != $points || [llength $noise_rows] != $points} {
    fail "expected $points frequencies, got [llength $gain_rows] gains and [llength $noise_rows] noise densities"
}
puts "noise: chain done"

# Model densities on the same frequencies
if {[catch {model::run $params +mode=noise +fmin=$fmin +fmax=$fmax +points=$points +kmax=300} figures]} {
    fail $figures
}
puts "noise: model done"
set frequencies {}
set total {}
set wanted {}
set chain_out {}
set passive_out {}
for {set i 0} {$i < $points} {incr i} {
    lassign [lindex $gain_rows $i] f_gain gain
    lassign [lindex $noise_rows $i] f_noise density
    set f_model [dict get $figures noise_f$i]
    if {abs($f_gain - $f_model) > 1e-6 * $f_model || abs($f_noise - $f_model) > 1e-6 * $f_model} {
        fail "frequency $i: chain at $f_gain and $f_noise Hz, model at $f_model Hz"
    }
    if {!($gain > 0)} {
        fail "chain gain $gain at $f_gain Hz"
    }
    set pair_gain2 [expr {($gain / 3.0) ** 2}]
    set passive [expr {([dict get $figures noise_source$i] + [dict get $figures noise_switch$i]) * $pair_gain2}]
    set chain [expr {$density ** 2}]
    lappend frequencies $f_model
    lappend passive_out $passive
    lappend chain_out $chain
    lappend total [expr {$passive + $chain}]
    lappend wanted [expr {[dict get $figures noise_dsb$i] * $pair_gain2}]
}

# Noise factor and its parts
set signal [integrate $frequencies $wanted]
if {!($signal > 0)} {
    fail "no source noise on the wanted harmonics"
}
set factor [expr {[integrate $frequencies $total] / $signal}]
puts [format "noise_passive_db = %.4f" [expr {10 * log10([integrate $frequencies $passive_out] / $signal)}]]
puts [format "chain_share_pct = %.3f" [expr {100 * [integrate $frequencies $chain_out] / [integrate $frequencies $total]}]]
puts [format "model_gain_db = %.4f" [dict get $figures gain_db]]
puts [format "nf_dsb_db = %.4f" [expr {10 * log10($factor)}]]
