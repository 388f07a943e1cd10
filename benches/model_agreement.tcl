#!/usr/bin/env tclsh
# Model against transistors

source [file join [file dirname [info script]] model_mismatch.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set root [pwd]
        set folder [file normalize [deck::need SIGNOFF_DIR]]
        set header [deck::need SIGNOFF_HEADER]
        set netlist [deck::need SIGNOFF_NETLIST]
        set flo [expr {[info exists env(SIGNOFF_FLO)] ? $env(SIGNOFF_FLO) : 7e8}]
        set overrides [dict create flo $flo]
        puts "model_agreement: corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}], f_LO $flo Hz, in $folder"

        # Run the clock path and the paths
        file mkdir $folder/clock
        deck::write $root/benches/model_mismatch.spice $folder/clock/mismatch.sp $header $netlist $overrides
        puts "clock: running"
        deck::simulate $folder/clock/mismatch.sp
        set edges [mismatch::edges $folder/clock]
        set values [mismatch::path_values $folder/clock]

        # Run the blocks and write the model's parameters
        set blocks [params::blocks $folder $header $netlist $flo [dict get $values vgate]]
        set resistances {}
        foreach n {1 2 3 4 5 6} {
            lappend resistances [dict get $blocks r${n}_ohm]
        }
        set gms [dict create]
        foreach pair {a b c} {
            dict set gms $pair [expr {2.0 * [dict get $blocks gain_$pair] / [dict get $blocks zload_ohm]}]
        }
        params::write $folder/model.txt $flo $blocks [params::paths [params::gates $folder/clock [dict get $values vgate]] $values $resistances] $gms
        puts [format "zth_im_ohm = %.3f" [dict get $blocks zth_im]]

        # Run the model
        puts "model: running"
        set model [model::run $folder/model.txt]
        set model_db [dict get $model gain_db]

        # Run the transistors' conversion bench
        file mkdir $folder/conversion
        deck::write $root/benches/conversion.spice $folder/conversion/conversion.sp $header $netlist $overrides
        puts "conversion: running"
        deck::simulate $folder/conversion/conversion.sp
        set text [exec tclsh $root/scripts/measure.tcl conversion $folder/conversion]
        set conversion [deck::figures $text {if_out_mv rf_port_mv gain_db}]

        # Compare both from the matched port voltage, half the port's EMF
        set matched [expr {1e3 * [params::emf] / 2.0}]
        set transistor_db [measure::db [expr {[dict get $conversion if_out_mv] / $matched}]]
        puts [format "model_gain_db = %.4f" $model_db]
        puts [format "transistor_gain_db = %.4f" $transistor_db]
        puts [format "transistor_port_gain_db = %.4f" [dict get $conversion gain_db]]
        puts [format "gain_error_db = %.4f" [expr {abs($model_db - $transistor_db)}]]
    } message]} {
        puts stderr "model_agreement: $message"
        exit 1
    }
}
