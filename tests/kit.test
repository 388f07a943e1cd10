# Missing kit tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Stop when a make without the kit started these tests, because a make that
# ignored the missing kit would run them again and this file would start make again
if {[info exists env(PDK_ROOT)] && [file tail $env(PDK_ROOT)] eq "nokit"} {
    puts "kit.test: make ran the tests with PDK_ROOT on nokit"
    exit 1
}

# Make an empty kit folder in a scratch place
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hamlet-fold-kit-[pid]]
set nokit [file join $scratch nokit]
file mkdir $nokit

# Run make on one goal with PDK_ROOT on a folder, and give its exit status and the message it printed
proc make_with {kit goal} {
    global root nokit
    puts "kit.test: make $goal with PDK_ROOT on [file tail $kit]"
    set status 0
    if {[catch {exec env PDK_ROOT=$kit make -C $root --no-print-directory {*}$goal BENCH=benches/blocks/squarer_power.spice 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "make did not run: $output"
        }
        set status [lindex $code 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    set output [string map [list $nokit NOKIT] [string trim $output]]
    regsub {^Makefile:\d+: \*\*\* (.*)  Stop\.$} $output {\1} output
    return "exit $status: $output"
}

set message "exit 2: PDK_ROOT is NOKIT, which holds no ihp-sg13g2 kit. Set PDK_ROOT to the folder that contains ihp-sg13g2."

foreach goal {all conversion test netlists block sequencer layout band-corners} {
    test nokit-$goal "make $goal stops at once with one message that names PDK_ROOT and the kit" -body {
        make_with $nokit $goal
    } -result $message
}

test nokit-clean "a goal that needs no kit still runs" -body {
    make_with $nokit "-n clean"
} -result "exit 0: rm -rf build"

test kit-present "the installed kit passes the check" -body {
    make_with [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] "-n netlists"
} -match glob -result "exit 0*"

file delete -force $scratch
cleanupTests
