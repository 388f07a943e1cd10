#!/usr/bin/env tclsh
# Model sweeps at the locked corners

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set corners {tt slow fast}
set folder [file join $root build model]
file mkdir $folder

proc params {corner} {
    global root
    return [file join $root model params $corner.txt]
}

proc k_name {k} {
    if {$k < 0} {
        return m[expr {-$k}]
    }
    if {$k > 0} {
        return p$k
    }
    return 0
}

proc db {value} {
    return [expr {20 * log10($value)}]
}

proc write_table {path header rows} {
    set out [open $path w]
    puts $out "# $header"
    foreach row $rows {
        puts $out $row
    }
    close $out
    puts "model: wrote $path"
}

# Plot a data file with the committed gnuplot script
proc plot {which data png} {
    global root
    exec sh [file join $root scripts need_gnuplot.sh] >@stdout 2>@stderr
    exec gnuplot -e "which='$which'; data='$data'; output='$png'" [file join $root scripts plot_model.gp] >@stdout 2>@stderr
    puts "model: plotted $png"
}

# |H_k| of path 1 and the port-to-output gain of harmonic k, k = -30 to 30
proc harmonics {} {
    global corners folder root
    set results {}
    foreach corner $corners {
        puts "model: harmonics at $corner"
        dict set results $corner [model::run [params $corner] +mode=harmonics +kmin=-30 +kmax=30]
    }
    set rows {}
    for {set k -30} {$k <= 30} {incr k} {
        set row [list $k]
        foreach corner $corners {
            lappend row [format %.4f [db [dict get $results $corner h_[k_name $k]]]]
        }
        foreach corner $corners {
            set gain [dict get $results $corner out_[k_name $k]]
            lappend row [expr {$gain > 1e-9 ? [format %.4f [db $gain]] : "?"}]
        }
        lappend rows [join $row " "]
    }
    write_table $folder/harmonics.dat "k path1_db_tt path1_db_slow path1_db_fast gain_db_tt gain_db_slow gain_db_fast (? = cancelled)" $rows
    foreach corner $corners {
        set result [dict get $results $corner]
        puts [format "model: %-4s gain %.3f dB, |H_-15| %.5f, |H_-14| %.5f, gain at k = -3 %.2f dB, -9 %.2f dB, -21 %.2f dB, +15 %.2f dB" \
            $corner [dict get $result gain_db] [dict get $result h15] [dict get $result h14] \
            [db [dict get $result out_m3]] [db [dict get $result out_m9]] [db [dict get $result out_m21]] [db [dict get $result out_p15]]]
    }
    plot harmonics $folder/harmonics.dat [file join $root doc model_harmonics.png]
}

# Rejection of the other harmonics over f_LO 0.6 to 0.8 GHz (RF 9 to 12 GHz)
proc rejection {} {
    global corners folder root
    set rows {}
    for {set step 0} {$step <= 8} {incr step} {
        set flo [expr {0.6e9 + $step * 0.025e9}]
        set row [list [format %.4f [expr {(15 * $flo + $flo / 20) / 1e9}]] [format %.4f [expr {$flo / 1e9}]]]
        foreach corner $corners {
            set result [model::run [params $corner] +mode=rejection +flo=$flo +kmax=60]
            foreach name {worst_rejection_db worst_k rejection_m3_db rejection_m9_db rejection_m21_db rejection_m27_db rejection_p15_db} {
                lappend row [dict get $result $name]
            }
        }
        lappend rows [join $row " "]
        puts "model: f_LO [format %.3f [expr {$flo / 1e9}]] GHz: [join [lrange $row 2 end] { }]"
    }
    set header "rf_ghz flo_ghz"
    foreach corner $corners {
        foreach name {worst_db worst_k m3_db m9_db m21_db m27_db p15_db} {
            append header " ${name}_$corner"
        }
    }
    write_table $folder/rejection.dat $header $rows
    plot rejection $folder/rejection.dat [file join $root doc model_rejection.png]
}

# Input 1 dB compression on the time-domain form
proc compression {} {
    global corners folder
    set rows {}
    foreach corner $corners {
        puts "model: compression at $corner (time-domain form, about a minute)"
        set result [model::run [params $corner] +mode=compression +pmin=-30 +pmax=5]
        puts [format "model: %-4s p1db %.2f dBm, small-signal gain %.3f dB (time domain) against %.3f dB (frequency form)" \
            $corner [dict get $result p1db_dbm] [dict get $result gain_td_db] [dict get $result gain_db]]
        set start [dict get $result sweep_start_dbm]
        for {set i 0} {[dict exists $result sweep_$i]} {incr i} {
            lappend rows "$corner [expr {$start + $i}] [dict get $result sweep_$i]"
        }
        lappend rows "" ""
    }
    write_table $folder/compression.dat "corner pin_dbm gain_db" $rows
}

set target [lindex $argv 0]
if {$target ni {harmonics rejection compression}} {
    puts stderr "usage: model_targets.tcl harmonics|rejection|compression"
    exit 2
}
if {[catch {$target} message]} {
    puts stderr "model: $target failed: $message"
    exit 1
}
