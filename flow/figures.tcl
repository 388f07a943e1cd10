# Sequencer flow figures

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]
set base ihp-sg13g2/hf_sequencer/base
set logs $work/logs/$base
set reports $work/reports/$base
set results $work/results/$base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libraries [dict create \
    slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Take the last match of a pattern, or stop
proc last {pattern text what} {
    set found [regexp -all -inline -line $pattern $text]
    if {![llength $found]} {
        fail "no $what"
    }
    return [lindex $found end]
}

# Routing violations left by the detailed router
set route [slurp $logs/5_2_route.log]
set routing [last {Number of violations = (\d+)\.} $route "violation count in 5_2_route.log"]
set report [slurp $reports/5_route_drc.rpt]
if {[regexp -all {violation type:} $report] != $routing} {
    fail "5_route_drc.rpt disagrees with the router's count of $routing"
}
puts "flow: detailed routing leaves $routing violations (5_2_route.log)"

# Antenna violations from the check after routing
set antenna [last {ANT-0001\] Found (\d+) pin violations} $route "antenna count in 5_2_route.log"]
puts "flow: check_antennas finds $antenna pin violations (5_2_route.log)"

# KLayout DRC of the final GDS with the platform's deck
set count [string trim [slurp $reports/6_drc_count.rpt]]
if {![string is integer -strict $count]} {
    fail "6_drc_count.rpt holds no count"
}
set logged [last {Number of DRC errors: (\d+)} [slurp $logs/6_drc.log] "error count in 6_drc.log"]
if {$logged != $count} {
    fail "6_drc.log gives $logged errors and 6_drc_count.rpt $count"
}
foreach {line rule errors} [regexp -all -inline -line {^(\S+): ([1-9]\d*)$} [slurp $logs/6_drc.log]] {
    puts "flow: KLayout DRC $rule $errors"
}
puts "flow: KLayout DRC finds $count errors (6_drc.lyrdb)"

# Time the final layout, one corner a session
set sta $work/sta.tcl
set out [open $sta w]
puts $out {
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "figure setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_design_area
exit
}
close $out
set worst [dict create setup {} hold {}]
dict for {corner liberty} $libraries {
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_ODB) $results/6_final.odb
    set env(FLOW_SPEF) $results/6_final.spef
    set env(FLOW_SDC) $root/flow/hf_sequencer.sdc
    foreach path [list $results/6_final.odb $results/6_final.spef] {
        if {![file readable $path]} {
            fail "missing $path"
        }
    }
    if {[catch {exec openroad -no_init -no_splash -exit $sta >$work/sta_$corner.log 2>@1} message]} {
        fail "OpenSTA at the $corner corner failed: $message (see $work/sta_$corner.log)"
    }
    set log [slurp $work/sta_$corner.log]
    foreach check {setup hold} {
        set slack [last "^figure $check (\\S+)\$" $log "$check slack at the $corner corner"]
        if {![string is double -strict $slack] || abs($slack) > 1000} {
            fail "$check slack at the $corner corner reads '$slack', so no path was timed"
        }
        puts "flow: $corner $check slack $slack ns"
        set now [dict get $worst $check]
        if {$now eq "" || $slack < $now} {
            dict set worst $check $slack
        }
    }
    if {[regexp -line {^Warning: There (?:is|are) \d+ unconstrained endpoints?} $log line]} {
        fail "$line at the $corner corner"
    }
}

# Cells and area from the final report
set final [slurp $logs/6_report.log]
set cells 0
foreach {line kind number} [regexp -all -inline -line {^  (.+?)\s+(\d+)\s+[\d.]+$} $final] {
    if {[string trim $kind] ni {"Fill cell" Total}} {
        incr cells $number
    }
}
set area [last {^Design area ([\d.]+) um\^2} $final "design area in 6_report.log"]
puts "flow: $cells cells without fill, $area um2"

puts "violations = [expr {$routing + $antenna + $count}]"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
