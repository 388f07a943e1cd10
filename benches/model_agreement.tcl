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

        # Start the transistors' conversion bench beside the clock path, which it does not depend on
        file mkdir $folder/conversion
        deck::write $root/benches/conversion.spice $folder/conversion/conversion.sp $header $netlist $overrides
        puts "conversion: running"
        set conversion_run [deck::start $folder/conversion/conversion.sp]

        # Run the clock path and the blocks for the model's parameters
        set blocks [params::measure $folder $header $netlist $flo $folder/model.txt]
        puts [format "zth_re_ohm = %.3f" [dict get $blocks zth_re]]
        puts [format "zth_im_ohm = %.3f" [dict get $blocks zth_im]]

        # Run the model's time-domain form, which follows each gate's edges, and again at each match tone's f_LO
        puts "model: running"
        set model [model::run $folder/model.txt +mode=port]
        set s11 [dict create]
        foreach {name lo} $params::match_tones {
            puts "model: running at f_LO $lo Hz"
            dict set s11 $name [model::figure [model::run $folder/model.txt +mode=port +flo=$lo] s11_td_db]
        }

        # Wait for the transistors' conversion bench
        deck::finish $conversion_run
        set text [exec tclsh $root/scripts/measure.tcl conversion $folder/conversion]
        set conversion [deck::figures $text {if_out_mv rf_port_mv gain_db}]

        # Compare both from the voltage across the port, then both from half the port's EMF
        set emf [params::emf]
        set model_db [model::figure $model port_gain_td_db]
        set transistor_db [dict get $conversion gain_db]
        puts [format "model_gain_db = %.4f" $model_db]
        puts [format "model_ideal_edges_gain_db = %.4f" [model::figure $model port_gain_db]]
        puts [format "transistor_gain_db = %.4f" $transistor_db]
        puts [format "model_port_mv = %.5f" [expr {1e3 * $emf * [model::figure $model vport_td]}]]
        puts [format "transistor_port_mv = %.5f" [dict get $conversion rf_port_mv]]
        puts [format "model_matched_gain_db = %.4f" [model::figure $model gain_td_db]]
        puts [format "transistor_matched_gain_db = %.4f" \
            [measure::db [expr {[dict get $conversion if_out_mv] / (1e3 * $emf / 2.0)}]]]

        # Print the model's S11 at each tone of the match bench, and the worst
        set worst ""
        dict for {name value} $s11 {
            puts [format "model_s11_%s_db = %.3f" $name $value]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
        puts [format "model_s11_db = %.3f" $worst]
        puts [format "gain_error_db = %.4f" [expr {abs($model_db - $transistor_db)}]]
    } message]} {
        puts stderr "model_agreement: $message"
        exit 1
    }
}
