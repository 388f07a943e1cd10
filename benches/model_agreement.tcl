#!/usr/bin/env tclsh
# Model against transistors

source [file join [file dirname [info script]] model_mismatch.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set root [pwd]
        set environment [deck::environment]
        dict with environment {}
        set overrides [dict create flo $flo]
        puts "model_agreement: corner $corner, f_LO $flo Hz, in $folder"

        # Run the clock path and the blocks for the model's parameters
        set blocks [params::measure $folder $header $netlist $flo $folder/model.txt]
        puts [format "zth_im_ohm = %.3f" [dict get $blocks zth_im]]

        # Run the model's time-domain form, which follows each gate's edges
        puts "model: running"
        set model [model::run $folder/model.txt +mode=transient]
        set model_db [dict get $model gain_td_db]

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
        puts [format "model_ideal_edges_gain_db = %.4f" [dict get $model gain_db]]
        puts [format "transistor_gain_db = %.4f" $transistor_db]
        puts [format "transistor_port_gain_db = %.4f" [dict get $conversion gain_db]]
        puts [format "gain_error_db = %.4f" [expr {abs($model_db - $transistor_db)}]]
    } message]} {
        puts stderr "model_agreement: $message"
        exit 1
    }
}
