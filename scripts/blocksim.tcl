#!/usr/bin/env tclsh
# Block testbench runner

if {[llength $argv] != 2} {
    puts stderr "usage: blocksim.tcl tt|slow|fast|slow_hot DECK"
    exit 2
}
lassign $argv corner deck

# Corner table, as in the specification's limits
array set table {
    tt   {tt   1.2  27  typ typ typ}
    slow {ss   1.08 -40 wcs wcs wcs}
    fast {ff   1.32 85  bcs bcs bcs}
    slow_hot {ss 1.08 85  wcs wcs wcs}
}
if {![info exists table($corner)]} {
    puts stderr "blocksim: unknown corner $corner"
    exit 2
}
if {![file readable $deck]} {
    puts stderr "blocksim: no deck $deck"
    exit 2
}
lassign $table($corner) process vdd temp res cap hbt
set root [file normalize [file dirname [info script]]/..]
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set name [file rootname [file tail $deck]]
set folder $root/build/blocksim/${name}_$corner
file mkdir $folder

# Write the start-up file and the deck with its corner header
set init [open $folder/.spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach osdi [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    puts $init "osdi $osdi"
}
close $init
set body [read [set in [open $deck]]]
close $in
set out [open $folder/run.sp w]
puts $out "* $name at $corner"
foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_$res CAP cap_$cap HBT hbt_$hbt DIO dio_[expr {$process eq "tt" ? "tt" : $process}]] {
    puts $out ".lib $models/corner$file.lib $section"
}
puts $out ".include $models/sg13g2_bondpad.lib"
puts $out ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
puts $out ".temp $temp\n.param vdd=$vdd"
foreach netlist [lsort [glob -nocomplain $root/build/netlist/*.spice]] {
    puts $out ".include $netlist"
}
# Resolve includes that are relative to the deck's own folder
set lines {}
foreach line [split [regsub {^[^\n]*\n} $body ""] "\n"] {
    if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"
            && [file exists [file join [file dirname $deck] $path]]} {
        set line ".include [file normalize [file join [file dirname $deck] $path]]"
    }
    lappend lines $line
}
puts $out [join $lines "\n"]
close $out

# Run ngspice in the run folder
puts "blocksim: $name at $corner in $folder"
cd $folder
set env(SPICE_USERINIT_DIR) $folder
if {[catch {exec ngspice -b run.sp >& run.log} message]} {
    puts [exec tail -20 run.log]
    puts stderr "blocksim: ngspice failed ($message)"
    exit 1
}
puts [exec grep -E {^[A-Za-z_][A-Za-z0-9_]* *= } run.log]
