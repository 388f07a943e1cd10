#!/usr/bin/env tclsh
# Input match S11 at three RF tones

source [file join [file dirname [info script]] .. scripts measure.tcl]

proc need {name} {
    if {![info exists ::env($name)]} {
        puts stderr "match: $name is not set"
        exit 2
    }
    return $::env($name)
}

set root [pwd]
set folder [file normalize [need SIGNOFF_DIR]]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set source $root/benches/match.spice

# RF = 15 f_LO + f_LO/20 at the ends and middle of the LO range: 9.03, 10.535 and 12.04 GHz
set tones {9g 6e8 10g5 7e8 12g 8e8}

# Read the deck once; its includes are made absolute in each copy
if {[catch {open $source} in]} {
    puts stderr "match: cannot read $source"
    exit 1
}
set lines [lrange [split [read $in] "\n"] 1 end]
close $in

# Write one copy for each tone, in its own folder
foreach {name flo} $tones {
    set run $folder/match_$name
    file mkdir $run
    set flo_lines 0
    set deck [open $run/match.sp w]
    puts $deck "* S11 at f_LO $flo, from benches/match.spice"
    puts $deck ".include $header\n.include $netlist\n.include $stdcells"
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set path [file normalize [file join [file dirname $source] $path]]
            if {![file readable $path]} {
                puts stderr "match: $source includes $path, which is not there"
                exit 1
            }
            set line ".include $path"
        }
        if {[regsub {^\.param flo=\S+} $line ".param flo=$flo" line]} {
            incr flo_lines
        }
        puts $deck $line
    }
    close $deck
    if {$flo_lines != 1} {
        puts stderr "match: $source sets flo on $flo_lines lines, not one"
        exit 1
    }
}

# Run the three tones side by side, one ngspice thread each, so that the bench is not the run's tail
set runs {}
foreach {name flo} $tones {
    set run $folder/match_$name
    puts "match: running f_LO $flo in $run"
    cd $run
    dict set runs $name [open "|ngspice -b match.sp >& match.log" w]
    cd $root
}

# Wait for each tone, then measure it
# A tone that fails is reported after the others, so the tones that ran still print their figures.
set results {}
set failures {}
foreach {name flo} $tones {
    set run $folder/match_$name
    set status [catch {close [dict get $runs $name]} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        lappend failures "f_LO $flo: ngspice failed ($message), see $run/match.log"
        continue
    }
    set log [open $run/match.log]
    set text [read $log]
    close $log
    if {[regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        lappend failures "f_LO $flo: $line"
        continue
    }
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        puts "match: f_LO $flo took $seconds s of analysis"
    }

    if {[catch {measure::reflection $run} result]} {
        lappend failures "f_LO $flo: $result"
        continue
    }
    dict set results $name $result
}

# Print each tone, then the worst
set worst ""
dict for {name result} $results {
    set s11 [dict get $result s11_db]
    puts [format "rf_%s_ghz = %.4f" $name [expr {1e-9 * [dict get $result frf]}]]
    puts [format "leak_%s_db = %.2f" $name [dict get $result leak_db]]
    puts [format "s11_%s_db = %.3f" $name $s11]
    puts [format "s11_%s_deg = %.1f" $name [dict get $result phase_deg]]
    if {$worst eq "" || $s11 > $worst} {
        set worst $s11
    }
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "match: $failure"
    }
    exit 1
}
puts [format "s11_db = %.3f" $worst]
