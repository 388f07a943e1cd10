#!/usr/bin/env tclsh
# Project tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set passed 0
set failed 0
set broken {}

# Run one command and take its counts from the closing line it prints
proc run_counted {name pattern command} {
    global passed failed broken
    puts "tests: $name"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    if {![regexp -line $pattern $output -> good bad]} {
        puts "tests: $name printed no count"
        lappend broken $name
        return
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "tests: $name exited with an error"
        lappend broken $name
    }
}

# Measurement scripts
foreach file [lsort [glob -directory $here *.test]] {
    run_counted [file tail $file] {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} [list tclsh $file]
}

# Sequencer RTL in Icarus
run_counted sequencer_tb {^(\d+) passed, (\d+) failed} [list make --no-print-directory sequencer_test]

# Real-number model
run_counted model_test {^(\d+) passed, (\d+) failed} [list make --no-print-directory model_test]

if {[llength $broken]} {
    puts "tests: no result from [join $broken {, }]"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
