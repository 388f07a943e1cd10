# Ring check tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ring_check.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Build a table of clk_ring and six stages from a list of states, one state per clock period
# Each stage changes 60 ps after the rising edge, so the state before an edge is the one listed for the period before it.
proc ring_table {states {vdd 1.2} {period 200e-12}} {
    set times {}
    set clk {}
    set stage [lrepeat 6 {}]
    set step 10e-12
    set points [expr {int(round([llength $states] * $period / $step))}]
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        set phase [expr {fmod($t, $period) / $period}]
        lappend clk [expr {$phase < 0.5 ? $vdd : 0.0}]
        set index [expr {int(($t - 60e-12) / $period)}]
        set state [lindex $states [expr {max(0, min($index, [llength $states] - 1))}]]
        for {set s 0} {$s < 6} {incr s} {
            set bit [string index $state $s]
            set level [expr {$bit eq "1" ? $vdd : ($bit eq "x" ? 0.5 * $vdd : 0.0)}]
            lset stage $s end+1 $level
        }
    }
    set table [dict create time $times clk_ring $clk]
    for {set s 0} {$s < 6} {incr s} {
        dict set table q[expr {$s + 1}] [lindex $stage $s]
    }
    return $table
}

proc rotation {first count} {
    set states {}
    for {set i 0} {$i < $count} {incr i} {
        set position [expr {($first + $i) % 6}]
        lappend states [string replace 000000 $position $position 1]
    }
    return $states
}

test ring-divides "a token that moves one stage per edge passes" -body {
    set states [ring::states [ring_table [rotation 0 16]] clk_ring {q1 q2 q3 q4 q5 q6} 1.2]
    lrange [ring::divides $states 12] end-2 end
} -result {100000 010000 001000}

test ring-two-tokens "two tokens fail" -body {
    ring::divides [ring::states [ring_table [concat [rotation 0 4] {110000 011000 001100 000110 000011 100001 110000 011000 001100 000110 000011 100001}]] clk_ring {q1 q2 q3 q4 q5 q6} 1.2] 12
} -returnCodes error -match glob -result {ring: edge * sees 1*1*, not one token*}

test ring-no-token "a ring that lost its token fails" -body {
    ring::divides [ring::states [ring_table [concat [rotation 0 4] [lrepeat 12 000000]]] clk_ring {q1 q2 q3 q4 q5 q6} 1.2] 12
} -returnCodes error -match glob -result {ring: edge * sees 000000, not one token*}

test ring-skip "a token that jumps two stages fails" -body {
    ring::divides [ring::states [ring_table {100000 010000 001000 000100 000010 000001 100000 001000 000100 000010 000001 100000 010000 001000 000100 000010}] clk_ring {q1 q2 q3 q4 q5 q6} 1.2] 12
} -returnCodes error -match glob -result {ring: the token moves from stage 1 to stage 3*}

test ring-reversed "a token that runs backwards fails" -body {
    ring::divides [ring::states [ring_table [lreverse [rotation 0 16]]] clk_ring {q1 q2 q3 q4 q5 q6} 1.2] 12
} -returnCodes error -match glob -result {ring: the token moves from stage * to stage *}

test ring-mid-rail "a stage at mid-rail fails" -body {
    ring::divides [ring::states [ring_table [concat [rotation 0 10] {00x100} [rotation 4 6]]] clk_ring {q1 q2 q3 q4 q5 q6} 1.2] 12
} -returnCodes error -match glob -result {ring: edge * sees 00x100, not one token*}

test ring-low-supply "levels are judged against the run's own vdd" -body {
    set states [ring::states [ring_table [rotation 2 16] 1.08] clk_ring {q1 q2 q3 q4 q5 q6} 1.08]
    lindex [ring::divides $states 12] end
} -result 000010

test ring-too-short "too few edges fail" -body {
    ring::divides [ring::states [ring_table [rotation 0 6]] clk_ring {q1 q2 q3 q4 q5 q6} 1.2] 12
} -returnCodes error -match glob -result {ring: only * clock edges, 12 needed}

test ring-missing-folder "a run folder with no data fails" -body {
    ring::check [file join $cases no_such_run]
} -returnCodes error -match glob -result {measure: no data file *ring.txt}

test ring-missing-column "a table without the ring clock fails" -body {
    ring::states [dict create time {0 1e-12} q1 {0 0}] clk_ring {q1} 1.2
} -returnCodes error -match glob -result {measure: no column clk_ring*}

cleanupTests
