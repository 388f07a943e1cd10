#!/usr/bin/env tclsh
# Ring counter check

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ring {}

# Stop with a message that names the run
proc ring::fail {message} {
    return -code error -errorcode RING "ring: $message"
}

# Ring state just before each rising clock edge, as a list of six-character strings
proc ring::states {table clock stages vdd} {
    return [measure::ring_states $table $clock $stages $vdd]
}

# Check that the last count states hold one token that moves one stage per edge
proc ring::divides {states count} {
    if {[llength $states] < $count} {
        fail "only [llength $states] clock edges, $count needed"
    }
    set tail [lrange $states end-[expr {$count - 1}] end]
    set previous -1
    set index 0
    foreach state $tail {
        if {[regexp -all 1 $state] != 1 || [string first x $state] >= 0} {
            fail "edge [expr {[llength $states] - $count + $index}] of [llength $states] sees $state, not one token ([join $tail { }])"
        }
        set position [string first 1 $state]
        if {$previous >= 0 && $position != ($previous + 1) % [string length $state]} {
            fail "the token moves from stage [expr {$previous + 1}] to stage [expr {$position + 1}] ([join $tail { }])"
        }
        set previous $position
        incr index
    }
    return $tail
}

# Check one run folder: ring.txt with clk_ring and q1 to q6, params.txt with vdd
proc ring::check {folder} {
    set table [measure::read_table [file join $folder ring.txt]]
    set params [measure::read_params [file join $folder params.txt]]
    if {![dict exists $params vdd]} {
        fail "[file join $folder params.txt] has no vdd"
    }
    set states [states $table clk_ring {q1 q2 q3 q4 q5 q6} [dict get $params vdd]]
    return [divides $states 12]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: ring_check.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {ring::check [lindex $argv 0]} result]} {
        puts "ring_check: FAIL $result"
        exit 1
    }
    puts "ring_check: divides by 6 ([lindex $result end-5] ... [lindex $result end])"
}
