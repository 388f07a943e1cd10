#!/usr/bin/env tclsh
# Sequencer RTL bench

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Compile the testbench with the RTL
set image $folder/sequencer_tb.vvp
puts "sequencer: compiling tests/sequencer_tb.sv and rtl/hf_sequencer.sv"
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s sequencer_tb \
        $root/tests/sequencer_tb.sv $root/rtl/hf_sequencer.sv 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Run it; a failed check ends the run with an error, so the counts decide
puts "sequencer: running the testbench"
set status [catch {exec vvp -n $image 2>@1} output]
set out [open $folder/sequencer_tb.log w]
puts $out $output
close $out
if {![regexp -line {^(\d+) unknown outputs$} $output -> unknown]} {
    fail "no count of unknown outputs (see $folder/sequencer_tb.log)"
}
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
    fail "no count of checks (see $folder/sequencer_tb.log)"
}
if {$status && $failed == 0} {
    fail "vvp stopped with an error but no failed check"
}
if {$passed == 0} {
    fail "no check passed"
}

# Report the counts only; the testbench's own lines stay in its log, because its stop on a
# failed check prints a line that reads as a simulator error
puts "sequencer: $passed checks passed, $failed failed, $unknown unknown outputs (log: $folder/sequencer_tb.log)"
puts "failures = $failed"
puts "unknown_outputs = $unknown"
