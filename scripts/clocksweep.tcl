#!/usr/bin/env tclsh
# Clock generator sweeps

set root [file normalize [file join [file dirname [info script]] ..]]
set bench benches/blocks/clockgen_squarer.spice

proc usage {} {
    puts stderr "usage: clocksweep.tcl frequency|release ?-jobs N? ?-corners LIST?"
    exit 2
}

set mode [lindex $argv 0]
if {$mode ni {frequency release}} usage
set jobs 4
set corners {tt slow fast slow_hot fast_low fast_cold slow_bcs fast_wcs sf_cold fs_cold}
foreach {key value} [lrange $argv 1 end] {
    switch -- $key {
        -jobs {set jobs $value}
        -corners {set corners $value}
        default usage
    }
}

# Build the run list: clk from 3.0 to 6.0 GHz, or eight release offsets at f_LO 0.7 and 0.8 GHz
set runs {}
foreach corner $corners {
    if {$mode eq "frequency"} {
        foreach clk {3.0 3.6 4.2 4.4 4.62 4.8 5.0 5.3 5.6 6.0} {
            lappend runs [list $corner flo=[format %.6g [expr {$clk * 1e9 / 6}]]]
        }
    } else {
        foreach flo {7e8 8e8} {
            foreach offset {0 0.125 0.25 0.375 0.5 0.625 0.75 0.875} {
                lappend runs [list $corner flo=$flo offset=$offset]
            }
        }
    }
}

# Run at most jobs simulations at once
file mkdir $root/build/clocksweep
set pending $runs
set running {}
set results {}
proc folder_of {run} {
    global root
    set corner [lindex $run 0]
    set suffix ""
    foreach override [lrange $run 1 end] {
        append suffix _[string map {= ""} $override]
    }
    return $root/build/blocksim/clockgen_squarer_$corner$suffix
}
proc start {run} {
    global root bench
    set marker [folder_of $run].done
    file delete $marker
    exec sh -c "cd $root && tclsh scripts/blocksim.tcl [lindex $run 0] $bench [join [lrange $run 1 end] { }] >/dev/null 2>&1; echo \$? > $marker" &
    puts "clocksweep: started [join $run { }]"
}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $pending]} {
        set run [lindex $pending 0]
        set pending [lrange $pending 1 end]
        start $run
        lappend running $run
    }
    after 2000
    set still {}
    foreach run $running {
        set marker [folder_of $run].done
        if {![file exists $marker]} {
            lappend still $run
            continue
        }
        set in [open $marker]
        set status [string trim [read $in]]
        close $in
        if {$status ne "0"} {
            set verdict "FAIL ngspice stopped (see [folder_of $run]/run.log)"
        } elseif {[catch {exec tclsh $root/scripts/ring_check.tcl [folder_of $run]} output]} {
            set verdict "FAIL [lindex [split [string map {"ring_check: FAIL " ""} $output] "\n"] 0]"
        } else {
            set verdict "PASS"
        }
        set duty ""
        catch {regexp {clk_high_pct\s*=\s*(\S+)} [exec cat [folder_of $run]/run.log] -> duty}
        lappend results [list {*}$run $verdict $duty]
        puts "clocksweep: [join $run { }]: [string range $verdict 0 60]"
    }
    set running $still
}

# Write the table
set out [open $root/build/clocksweep/$mode.txt w]
foreach result [lsort -index 0 $results] {
    puts $out [join $result "\t"]
}
close $out
puts "clocksweep: [llength $results] runs, table in build/clocksweep/$mode.txt"
