#!/usr/bin/env tclsh
# Mismatch sample of the clock path and the paths

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]

namespace eval mismatch {
    variable root6 [expr {sqrt(6.0)}]
}

# Last crossing of a list before time t
proc mismatch::before {crossings t what} {
    set found ""
    foreach crossing $crossings {
        if {$crossing >= $t} break
        set found $crossing
    }
    if {$found eq ""} {
        measure::fail "no $what before [format %.4g $t] s"
    }
    return $found
}

proc mismatch::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Path n+3 against path n over the three pairs, scaled so that it has the spread of one path's own error
proc mismatch::pair_contrast {values} {
    variable root6
    lassign $values a1 a2 a3 a4 a5 a6
    return [expr {($a4 - $a1 + $a5 - $a2 + $a6 - $a3) / $root6}]
}

# Stage delays of each phase's falling edge over the last whole LO periods
# Each edge is traced back through the chain: ph falls after e rises, after w falls, after clk_ring rises.
# Phase n and phase n+3 share w and e, so only the last stage is their own.
proc mismatch::edges {folder} {
    set params [measure::read_params $folder/params.txt]
    foreach name {vdd flo tstop periods} {
        if {![dict exists $params $name]} {
            measure::fail "$folder/params.txt has no $name"
        }
        set $name [dict get $params $name]
    }
    set periods [expr {int(round($periods))}]
    set tlo [expr {1.0 / $flo}]
    set tclk [expr {$tlo / 6}]
    set table [measure::read_table $folder/edges.txt]
    set time [measure::column $table time]
    if {[lindex $time end] < $tstop * (1 - 1e-9)} {
        measure::fail "the transient stopped at [lindex $time end] s, before $tstop s"
    }
    set half [expr {$vdd / 2}]
    set switch [expr {0.3 * $vdd}]
    set clock [measure::crossings $time [measure::column $table clk_ring] $half rise]
    set start [expr {$tstop - $periods * $tlo}]
    set result [dict create]
    for {set n 1} {$n <= 6} {incr n} {
        set pair [expr {($n - 1) % 3 + 1}]
        set w_falls [measure::crossings $time [measure::column $table w$pair] $half fall]
        set e_rises [measure::crossings $time [measure::column $table e$pair] $half rise]
        set ph [measure::column $table ph$n]
        set ph_rises [measure::crossings $time $ph $switch rise]
        set ph_falls {}
        foreach fall [measure::crossings $time $ph $switch fall] {
            if {$fall >= $start} {
                lappend ph_falls $fall
            }
        }
        if {[llength $ph_falls] != $periods} {
            measure::fail "ph$n falls [llength $ph_falls] times in the last $periods LO periods, not $periods"
        }
        foreach name {ff driver last total high} {
            set $name {}
        }
        foreach fall $ph_falls {
            set e_rise [before $e_rises $fall "rise of e$pair"]
            set w_fall [before $w_falls $e_rise "fall of w$pair"]
            set edge [before $clock $w_fall "rise of clk_ring"]
            set ph_rise [before $ph_rises $fall "rise of ph$n"]
            foreach {stage delay limit} [list "divide-by-3 flip-flop" [expr {$w_fall - $edge}] $tclk \
                    "edge driver" [expr {$e_rise - $w_fall}] [expr {2 * $tclk}] "last stage" [expr {$fall - $e_rise}] $tclk] {
                if {$delay >= $limit} {
                    measure::fail [format "ph$n fall at %.4g s: the %s takes %.1f ps, more than %.1f ps" $fall $stage [expr {1e12 * $delay}] [expr {1e12 * $limit}]]
                }
            }
            if {$fall - $ph_rise > $tlo / 2} {
                measure::fail "ph$n fall at [format %.4g $fall] s follows no rise within half an LO period"
            }
            lappend ff [expr {$w_fall - $edge}]
            lappend driver [expr {$e_rise - $w_fall}]
            lappend last [expr {$fall - $e_rise}]
            lappend total [expr {$fall - $edge}]
            lappend high [expr {($fall - $ph_rise) / $tlo}]
        }

        # Check for one token: phase n falls (n - 1)/6 of a period after phase 1
        if {$n > 1} {
            set offset [expr {fmod([lindex $ph_falls 0] - [dict get $result 1 fall] + 2 * $tlo, $tlo)}]
            if {abs($offset - ($n - 1) * $tlo / 6) > $tlo / 12} {
                measure::fail "ph$n falls [format %.1f [expr {1e12 * $offset}]] ps after ph1, not [format %.1f [expr {1e12 * ($n - 1) * $tlo / 6}]] ps"
            }
        }
        dict set result $n fall [lindex $ph_falls 0]
        foreach name {ff driver last total high} {
            dict set result $n $name [mean [set $name]]
        }
    }
    return $result
}

# Read the transconductances, tail currents and path capacitances that the deck wrote
proc mismatch::path_values {folder {release 0.5e-9}} {
    set values [measure::read_params $folder/values.txt]
    foreach name {gm_a gm_b gm_c gm_time cap1 cap2 cap3 cap4 cap5 cap6 tail_a tail_b tail_c} {
        if {![dict exists $values $name]} {
            measure::fail "$folder/values.txt has no $name"
        }
        if {[dict get $values $name] <= 0} {
            measure::fail "$name is [dict get $values $name]"
        }
    }
    if {[dict get $values gm_time] > $release} {
        measure::fail "the transconductances were read at [dict get $values gm_time] s, after power-down ended"
    }
    return $values
}

# Switches of each path: every NMOS of the core with its channel between sw and bbN
# The extracted core renumbers its devices, so they are found by their nets.
proc mismatch::switches {netlist} {
    if {[catch {open $netlist} in]} {
        measure::fail "cannot read $netlist"
    }
    set text [string tolower [read $in]]
    close $in
    regsub -all {\n\+} $text " " text
    set inside 0
    set result [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "hf_core"}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]] || [lindex $words 5] ne "sg13_lv_nmos"} continue
        set channel [lsort [list [lindex $words 1] [lindex $words 3]]]
        for {set n 1} {$n <= 6} {incr n} {
            if {$channel eq [lsort [list sw bb$n]]} {
                dict lappend result $n [lindex $words 0]
            }
        }
    }
    for {set n 1} {$n <= 6} {incr n} {
        if {![dict exists $result $n]} {
            measure::fail "the core in $netlist has no switch between sw and bb$n"
        }
    }
    return $result
}

# Instance name of the core in the analog top
proc mismatch::core_instance {} {
    set path [file join $params::root spice hamlet_fold_analog.spice]
    if {[catch {open $path} in]} {
        measure::fail "cannot read $path"
    }
    set found {}
    foreach line [split [read $in] "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]] && [lindex $words end] eq "hf_core"} {
            lappend found [lindex $words 0]
        }
    }
    close $in
    if {[llength $found] != 1} {
        measure::fail "$path holds [llength $found] instances of hf_core, not one"
    }
    return [lindex $found 0]
}

# Lines that save each path's summed switch conductance and write it to switches.txt
proc mismatch::probes {netlist} {
    set core [core_instance]
    set saves {}
    set control [list "* Write each path's switch conductance" "set wr_singlescale" "set wr_vecnames"]
    set names {}
    set switches [switches $netlist]
    for {set n 1} {$n <= 6} {incr n} {
        set terms {}
        foreach instance [dict get $switches $n] {
            set vector "@n.xdut.$core.$instance.nsg13_lv_nmos\[gds\]"
            lappend saves ".save $vector"
            lappend terms $vector
        }
        lappend control "let switch$n = [join $terms { + }]"
        lappend names switch$n
    }
    lappend control "wrdata switches.txt [join $names]"
    return [list $saves $control]
}

# Each path's own switch resistance at the gate level vgate: its conductance on the top of each
# pulse in the last LO periods (the time-weighted median above half the pulse's peak, as the gate's
# level is taken), through the switch law g = (v - V_T) / (r (V_G - V_T)) at the path's own gate level
proc mismatch::switch_resistances {folder gates vgate vt} {
    set params [measure::read_params $folder/params.txt]
    set stop [dict get $params tstop]
    set start [expr {$stop - [dict get $params periods] / [dict get $params flo]}]
    set table [measure::read_table $folder/switches.txt]
    set time [measure::column $table time]
    if {[lindex $time end] < $stop * (1 - 1e-9)} {
        measure::fail "switches.txt stops at [lindex $time end] s, before $stop s"
    }
    set result {}
    for {set n 1} {$n <= 6} {incr n} {
        set wave [measure::column $table switch$n]
        set highest 0
        set lowest ""
        foreach t $time g $wave {
            if {$t >= $start} {
                set highest [expr {max($highest, $g)}]
                set lowest [expr {$lowest eq "" ? $g : min($lowest, $g)}]
            }
        }
        if {$lowest eq "" || $highest <= 0 || $lowest > 0.01 * $highest} {
            measure::fail "switch $n does not switch in the last LO periods"
        }

        # Tops of the pulses that begin and end inside the window
        set peaks {}
        set state before
        foreach t $time g $wave {
            if {$t < $start} continue
            set high [expr {$g > 0.1 * $highest}]
            if {$state eq "before"} {
                set state [expr {$high ? "skip" : "low"}]
            } elseif {$state eq "skip" && !$high} {
                set state low
            } elseif {$state eq "low" && $high} {
                set state pulse
                set times [list $t]
                set values [list $g]
            } elseif {$state eq "pulse"} {
                lappend times $t
                lappend values $g
                if {!$high} {
                    lappend peaks [params::plateau $times $values]
                    set state low
                }
            }
        }
        if {[llength $peaks] == 0} {
            measure::fail "switch $n has no whole pulse in the last LO periods"
        }
        set level [dict get $gates $n level]
        if {$level <= $vt} {
            measure::fail "gate $n reaches [format %.3f $level] V, not above the threshold [format %.3f $vt] V"
        }
        lappend result [expr {($level - $vt) / ([mean $peaks] * ($vgate - $vt))}]
    }
    return $result
}

# Figures as 'name = number' lines
proc mismatch::report {edges values} {
    set lines {}

    # Per phase, for the model
    set totals {}
    set highs {}
    for {set n 1} {$n <= 6} {incr n} {
        lappend totals [dict get $edges $n total]
        lappend highs [dict get $edges $n high]
    }
    set centre [mean $totals]
    set duty [mean $highs]
    for {set n 1} {$n <= 6} {incr n} {
        lappend lines [format "skew%d_ps = %.4f" $n [expr {1e12 * ([dict get $edges $n total] - $centre)}]]
    }
    for {set n 1} {$n <= 6} {incr n} {
        lappend lines [format "high%d_pct = %.4f" $n [expr {100 * [dict get $edges $n high]}]]
    }
    for {set n 1} {$n <= 6} {incr n} {
        lappend lines [format "cap%d_ff = %.4f" $n [expr {1e15 * [dict get $values cap$n]}]]
    }
    foreach name {a b c} {
        lappend lines [format "gm_%s_ms = %.5f" $name [expr {1e3 * [dict get $values gm_$name]}]]
    }

    # Falling-edge stage shares; the flip-flop and the edge driver are common to each pair
    foreach name {ff driver last} {
        set delays {}
        for {set n 1} {$n <= 6} {incr n} {
            lappend delays [dict get $edges $n $name]
        }
        lappend lines [format "%s_ps = %.4f" $name [expr {1e12 * [pair_contrast $delays]}]]
    }

    # Figures of the rows
    lappend lines [format "skew_ps = %.4f" [expr {1e12 * [pair_contrast $totals]}]]
    lappend lines [format "duty_pct = %.4f" [expr {100 * [pair_contrast $highs]}]]
    set caps {}
    foreach n {1 2 3 4 5 6} {
        lappend caps [dict get $values cap$n]
    }
    set cap [mean $caps]
    lappend lines [format "cap_pct = %.5f" [expr {100 * [pair_contrast $caps] * sqrt(2.0) / $cap}]]
    set gms [list [dict get $values gm_a] [dict get $values gm_b] [dict get $values gm_c]]
    set gm [mean $gms]
    lappend lines [format "gm_pct = %.5f" [expr {100 * sqrt(1.5) * ([lindex $gms 0] - $gm) / $gm}]]
    return $lines
}

# Stage delays of every phase, for the budget over samples
proc mismatch::write_stages {folder edges} {
    set out [open $folder/stages.txt w]
    puts $out "phase ff_ps driver_ps last_ps total_ps high_pct"
    for {set n 1} {$n <= 6} {incr n} {
        puts $out [format "%d %.4f %.4f %.4f %.4f %.5f" $n \
            [expr {1e12 * [dict get $edges $n ff]}] [expr {1e12 * [dict get $edges $n driver]}] \
            [expr {1e12 * [dict get $edges $n last]}] [expr {1e12 * [dict get $edges $n total]}] \
            [expr {100 * [dict get $edges $n high]}]]
    }
    close $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set root [pwd]
        set environment [deck::environment]
        dict with environment {}
        set overrides [dict create]
        if {[info exists env(SIGNOFF_FLO)]} {
            dict set overrides flo $flo
        }

        # Write and run the sample, with each switch's conductance saved
        puts "model_mismatch: seed $seed, corner $corner, in $folder"
        deck::write $root/benches/model_mismatch.spice $folder/mismatch.sp $header $netlist $overrides
        deck::add $folder/mismatch.sp {*}[mismatch::probes $netlist]
        cd $folder
        file delete -force edges.txt values.txt params.txt stages.txt switches.txt
        deck::simulate $folder/mismatch.sp
        puts "model_mismatch: measuring"

        # Measure and print
        set edges [mismatch::edges $folder]
        set values [mismatch::path_values $folder]
        mismatch::write_stages $folder $edges
        puts [join [mismatch::report $edges $values] "\n"]

        # Take the switches from this run, each at its own gate's top, and the threshold from the switch block
        set gates [params::gates $folder]
        set vgate [params::mean_level $gates]
        set blocks [params::blocks $folder $header $netlist $flo $vgate]
        set resistances [mismatch::switch_resistances $folder $gates $vgate [dict get $blocks vt_v]]
        for {set n 1} {$n <= 6} {incr n} {
            puts [format "switch%d_ohm = %.4f" $n [lindex $resistances [expr {$n - 1}]]]
        }
        set block_mean 0
        foreach n {1 2 3 4 5 6} {
            set block_mean [expr {$block_mean + [dict get $blocks r${n}_ohm] / 6.0}]
        }
        puts [format "switch_block_ohm = %.4f" $block_mean]
        puts [format "switch_pct = %.5f" [expr {100 * [mismatch::pair_contrast $resistances] * sqrt(2.0) / [mismatch::mean $resistances]}]]
        puts "model_mismatch: from this run: gate edges, levels and windows, path capacitors, switch resistances, transconductances, tail currents"
        puts "model_mismatch: from block runs of their own draw: switch threshold, two-port of the match and core, load; each is common to the six paths"

        # Run the model's time-domain form under the sample's own paths and pairs
        set paths [params::paths $gates $values $resistances]
        set gms [dict create a [dict get $values gm_a] b [dict get $values gm_b] c [dict get $values gm_c]]
        set tails [dict create a [dict get $values tail_a] b [dict get $values tail_b] c [dict get $values tail_c]]
        params::write $folder/model.txt $flo $blocks $paths $gms $tails
        puts "model: running"
        set model [model::run $folder/model.txt +mode=transient]
        foreach tone {14 13 17} {
            puts [format "hr%d_db = %.4f" $tone [dict get $model hr${tone}_td_db]]
        }
        foreach tone {14 13 17} {
            puts [format "hr%d_ideal_edges_db = %.4f" $tone [dict get $model hr${tone}_db]]
        }
    } message]} {
        puts stderr "model_mismatch: $message"
        exit 1
    }
}
