# Model parameter measurement tests: two-port table and switch conductance

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model_mismatch.tcl]

set folder [makeDirectory twoport_run]

# Series impedance z into a shunt admittance y at sw, with the core's admittance core beside it
# Its Y parameters are y11 = 1/z, y12 = y21 = -1/z, y22 = 1/z + y, and its ABCD with the core
# as a shunt is [[1 + z (y + core), z], [y + core, 1]].
set z {10 30}
set y {0.002 0.01}
set core {0.0005 0.004}
set los {7e8 8e8}

proc write_table {path rows} {
    set out [open $path w]
    puts $out "side hz y1_re y1_im y2_re y2_im core_re core_im"
    foreach row $rows {
        puts $out $row
    }
    close $out
}

# Rows of the deck for the network above at 13, 14, 15 and 17 f_LO + IF of each LO frequency
proc network_rows {los {skip {}}} {
    global z y core
    set inverse [params::cdiv {1 0} $z]
    set y11 $inverse
    set y21 [params::cmul {-1 0} $inverse]
    set y22 [params::cadd $inverse $y]
    set rows {}
    foreach lo $los {
        foreach harmonic {13 14 15 17} {
            set hz [format %.6e [expr {$harmonic * $lo + $lo / 20.0}]]
            if {"rf_in $hz" ni $skip} {
                lappend rows "rf_in $hz $y11 $y21 $core"
            }
            if {"sw $hz" ni $skip} {
                lappend rows "sw $hz $y21 $y22 $core"
            }
        }
    }
    return $rows
}

proc close_to {a b} {
    return [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]) <= 1e-9 * hypot([lindex $b 0], [lindex $b 1])}]
}

test twoport-abcd "the network's ABCD with the core as a shunt at sw" -body {
    write_table $folder/twoport.txt [network_rows $los]
    set table [params::twoport $folder $los]
    lassign [dict get $table 1.0535e+10] a b c d
    set shunt [params::cadd $y $core]
    list [close_to $a [params::cadd {1 0} [params::cmul $z $shunt]]] [close_to $b $z] [close_to $c $shunt] [close_to $d {1 0}] \
        [llength [dict keys $table]]
} -result {1 1 1 1 8}

test twoport-thevenin "the Thevenin at sw is z + 50 ohm across the two shunts" -body {
    write_table $folder/twoport.txt [network_rows $los]
    set thevenin [params::thevenin [params::twoport $folder $los] 1.0535e10]
    set source [params::cadd $z {50 0}]
    set shunt [params::cadd $y $core]
    set expected [params::cdiv $source [params::cadd {1 0} [params::cmul $source $shunt]]]
    set gain [params::cdiv {1 0} [params::cadd {1 0} [params::cmul $source $shunt]]]
    list [close_to [list [dict get $thevenin zth_re] [dict get $thevenin zth_im]] $expected] \
        [expr {abs([dict get $thevenin vth_mag] - hypot([lindex $gain 0], [lindex $gain 1])) < 1e-9}]
} -result {1 1}

test twoport-missing "a frequency without its sw row fails" -body {
    write_table $folder/twoport.txt [network_rows $los {{sw 1.204000e+10}}]
    params::twoport $folder $los
} -returnCodes error -match glob -result "*no row for sw at 1.204e+10 Hz*"

test twoport-garbled "a word that is not a number fails" -body {
    set rows [network_rows $los]
    lset rows 3 [string map {e+09 e+0x} [lindex $rows 3]]
    write_table $folder/twoport.txt $rows
    params::twoport $folder $los
} -returnCodes error -match glob -result "*is not a number*"

test twoport-absent "a run that wrote no table fails" -body {
    file delete $folder/twoport.txt
    params::twoport $folder $los
} -returnCodes error -match glob -result "*no two-port table*"

# Core netlist with the switches in both orders, split over instances, and a buffer NMOS beside them
set netlist [makeFile {
.subckt hf_other sw ph bb1 vss
X9 sw ph bb1 vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt hf_core sw phb1 phb2 phb3 phb4 phb5 phb6 bb1 bb2 bb3 bb4 bb5 bb6 vdd vss
X0 ph1 phb1 vss vss sg13_lv_nmos w=2u l=0.13u
X1 sw ph1 bb1 vss sg13_lv_nmos w=4u l=0.13u
X2 bb1 ph1 sw vss sg13_lv_nmos
+ w=4u l=0.13u
X3 sw ph2 bb2 vss sg13_lv_nmos w=4u l=0.13u
X4 bb3 ph3 sw vss sg13_lv_nmos w=4u l=0.13u
X5 sw ph4 bb4 vss sg13_lv_nmos w=4u l=0.13u
X6 sw ph5 bb5 vss sg13_lv_nmos w=4u l=0.13u
X7 bb6 ph6 sw vss sg13_lv_nmos w=4u l=0.13u
X8 bb6 vss cap_cmim l=8.16u w=8.16u
.ends
} core.spice]

test switches-found "each path's switches, by their channel's nets" -body {
    mismatch::switches $netlist
} -result {1 {x1 x2} 2 x3 3 x4 4 x5 5 x6 6 x7}

test switches-missing "a path without a switch fails" -body {
    set broken [makeFile [string map {{X4 bb3 ph3 sw} {X4 bb3 ph3 vss}} [viewFile $netlist]] broken.spice]
    mismatch::switches $broken
} -returnCodes error -match glob -result "*no switch between sw and bb3*"

# Conductance of six switches over three LO periods, path n's pulse flat at peak n with a short
# spike of 1.3 times that before it falls, as the last stage's kick gives,
# and the law g = (v - V_T) / (r (V_G - V_T)) taken back to the gate level vgate
proc write_switches {folder peaks} {
    set flo 7e8
    set tlo [expr {1.0 / $flo}]
    set tstop [expr {3 * $tlo}]
    set out [open $folder/switches.txt w]
    puts $out "time switch1 switch2 switch3 switch4 switch5 switch6"
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * $tstop / 3000}]
        set row [format %.12e $t]
        for {set n 1} {$n <= 6} {incr n} {
            set phase [expr {fmod($t / $tlo - ($n - 1) / 6.0 + 1.0, 1.0) * 6.0}]
            set top [lindex $peaks [expr {$n - 1}]]
            if {$phase >= 1.0} {
                set g 1e-9
            } elseif {$phase < 0.1} {
                set g [expr {max($top * $phase / 0.1, 1e-9)}]
            } elseif {$phase < 0.85} {
                set g [expr {max($top, 1e-9)}]
            } elseif {$phase < 0.9} {
                set g [expr {max(1.3 * $top, 1e-9)}]
            } else {
                set g [expr {max($top * (1.0 - $phase) / 0.1, 1e-9)}]
            }
            append row [format " %.9e" $g]
        }
        puts $out $row
    }
    close $out
    set out [open $folder/params.txt w]
    puts $out "flo $flo\ntstop $tstop\nperiods 2\nvdd 1.2"
    close $out
}

test switch-resistances "each path's resistance at the full gate level" -body {
    write_switches $folder {0.025 0.02 0.025 0.025 0.025 0.05}
    set gates [dict create]
    foreach n {1 2 3 4 5 6} level {1.1 1.1 1.2 1.1 1.1 1.1} {
        dict set gates $n level $level
    }
    lmap r [mismatch::switch_resistances $folder $gates 1.2 0.4] {format %.2f $r}
} -result {35.00 43.75 40.00 35.00 35.00 17.50}

test switch-no-pulse "a switch that never conducts fails" -body {
    write_switches $folder {0.025 0.025 0 0.025 0.025 0.025}
    set gates [dict create]
    foreach n {1 2 3 4 5 6} {
        dict set gates $n level 1.1
    }
    mismatch::switch_resistances $folder $gates 1.2 0.4
} -returnCodes error -match glob -result "*switch 3 does not switch*"

test plateau-spike "a pulse's top level leaves out the kick before its fall" -body {
    set times {}
    set levels {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        if {$t < 20e-12} {
            lappend levels [expr {1.05 * $t / 20e-12}]
        } elseif {$t < 170e-12} {
            lappend levels 1.05
        } elseif {$t < 185e-12} {
            lappend levels 1.16
        } else {
            lappend levels [expr {max(0.0, 1.16 * (1.0 - ($t - 185e-12) / 15e-12))}]
        }
    }
    format %.3f [params::plateau $times $levels]
} -result 1.050

test plateau-unequal-steps "the median is weighted by time, not by sample count" -body {
    set times {0 1e-12 2e-12 3e-12 4e-12 5e-12 100e-12}
    set levels {1.2 1.2 1.2 1.2 1.2 1.0 1.0}
    format %.3f [params::plateau $times $levels]
} -result 1.000

test plateau-empty "a pulse with no samples fails" -body {
    params::plateau {0 1e-12} {0.0 0.0}
} -returnCodes error -match glob -result "*no samples above half its peak*"

cleanupTests
