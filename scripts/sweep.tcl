#!/usr/bin/env tclsh
# Block testbench sweeps

set root [file normalize [file join [file dirname [info script]] ..]]
set clock_bench benches/blocks/clockgen_squarer.spice
set power_bench benches/blocks/lo_power.spice
set crossed {slow_hot fast_low fast_cold slow_bcs fast_wcs sf_cold fs_cold}

proc usage {} {
    puts stderr "usage: sweep.tcl frequency|release|crossed|lopower ?-jobs N? ?-corners LIST?"
    exit 2
}

set mode [lindex $argv 0]
if {$mode ni {frequency release crossed lopower}} usage
set jobs 4
set corners [concat {tt slow fast} $crossed]
if {$mode eq "lopower"} {
    set corners {tt slow fast}
}
foreach {key value} [lrange $argv 1 end] {
    switch -- $key {
        -jobs {set jobs $value}
        -corners {set corners $value}
        default usage
    }
}

# Build the run list, each run a deck, a corner and parameter overrides
set runs {}
foreach corner $corners {
    switch $mode {
        frequency {
            foreach clk {3.0 3.6 4.2 4.4 4.62 4.8 5.0 5.3 5.6 6.0} {
                lappend runs [list $clock_bench $corner flo=[format %.6g [expr {$clk * 1e9 / 6}]]]
            }
        }
        release {
            foreach flo {7e8 8e8} {
                foreach offset {0 0.125 0.25 0.375 0.5 0.625 0.75 0.875} {
                    lappend runs [list $clock_bench $corner flo=$flo offset=$offset]
                }
            }
        }
        lopower {
            foreach dbm {-12 -9 -6 -3 0 3 6} {
                lappend runs [list $power_bench $corner flo=7e8 lo_dbm=$dbm]
            }
            foreach flo {6e8 8e8} {
                foreach dbm {-6 6} {
                    lappend runs [list $power_bench $corner flo=$flo lo_dbm=$dbm]
                }
            }
            lappend runs [list $power_bench $corner flo=8e8 lo_dbm=6 pd_until=1 trelease=3n]
        }
        crossed {
            lappend runs [list $clock_bench $corner flo=7e8]
            foreach deck {benches/blocks/squarer_duty.spice benches/squarer_loop.spice benches/if_bandwidth.spice} {
                lappend runs [list $deck $corner]
            }
        }
    }
}

# Run folder of one run, as blocksim.tcl names it
proc folder_of {run} {
    global root
    lassign $run deck corner
    set suffix ""
    foreach override [lrange $run 2 end] {
        append suffix _[string map {= ""} $override]
    }
    return $root/build/blocksim/[file rootname [file tail $deck]]_$corner$suffix
}

proc start {run} {
    global root
    set marker [folder_of $run].done
    file delete $marker
    exec sh -c "cd $root && tclsh scripts/blocksim.tcl [lindex $run 1] [lindex $run 0] [join [lrange $run 2 end] { }] >/dev/null 2>&1; echo \$? > $marker" &
    puts "sweep: started [join $run { }]"
}

# Judge one finished run: the ring check for the clock benches, the printed figures for the others
# A run held in power-down has no ring to check, so only its figures count.
proc judge {run} {
    global root clock_bench power_bench
    set folder [folder_of $run]
    set in [open $folder.done]
    set status [string trim [read $in]]
    close $in
    set figures {}
    if {[file readable $folder/run.log]} {
        set in [open $folder/run.log]
        foreach line [split [read $in] "\n"] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$} $line -> name value]} {
                lappend figures "$name=[format %.4g $value]"
            }
        }
        close $in
    }
    if {$status ne "0"} {
        return [list "FAIL ngspice stopped ($folder/run.log)" $figures]
    }
    if {[lindex $run 0] ni [list $clock_bench $power_bench] || [lsearch -glob $run pd_until=*] >= 0} {
        return [list PASS $figures]
    }
    if {[catch {exec tclsh $root/scripts/ring_check.tcl $folder} output]} {
        return [list "FAIL [lindex [split [string map {"ring_check: FAIL " ""} $output] "\n"] 0]" $figures]
    }
    return [list PASS $figures]
}

# Run at most jobs simulations at once
file mkdir $root/build/sweep
set pending $runs
set running {}
set results {}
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
        if {![file exists [folder_of $run].done]} {
            lappend still $run
            continue
        }
        lassign [judge $run] verdict figures
        lappend results [list [lindex $run 1] [file rootname [file tail [lindex $run 0]]] [join [lrange $run 2 end] { }] $verdict [join $figures { }]]
        puts "sweep: [join $run { }]: [string range $verdict 0 70]"
    }
    set running $still
}

# Write the table
set out [open $root/build/sweep/$mode.txt w]
foreach result [lsort -index 0 $results] {
    puts $out [join $result "\t"]
}
close $out
puts "sweep: [llength $results] runs, table in build/sweep/$mode.txt"
