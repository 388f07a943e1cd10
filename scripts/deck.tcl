# Run decks for command benches

source [file join [file dirname [info script]] measure.tcl]

namespace eval deck {}

proc deck::need {name} {
    if {![info exists ::env($name)]} {
        measure::fail "$name is not set"
    }
    return $::env($name)
}

# What signoff gives a command bench: run folder, sample's header and netlist, corner and f_LO
proc deck::environment {} {
    set result [dict create]
    dict set result folder [file normalize [need SIGNOFF_DIR]]
    dict set result header [need SIGNOFF_HEADER]
    dict set result netlist [need SIGNOFF_NETLIST]
    dict set result corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
    dict set result seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : "none"}]
    dict set result flo [expr {[info exists ::env(SIGNOFF_FLO)] ? $::env(SIGNOFF_FLO) : 7e8}]
    return $result
}

# Write a run deck: the sample's models and cells, then a bench deck with its includes made absolute
proc deck::write {source deck header netlist {overrides {}}} {
    if {[catch {open $source} in]} {
        measure::fail "cannot read $source"
    }
    set lines [split [read $in] "\n"]
    close $in
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set out [open $deck w]
    puts $out "* [lindex $lines 0]"
    puts $out ".include $header\n.include $netlist\n.include $stdcells"
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set path [file normalize [file join [file dirname $source] $path]]
            if {![file readable $path]} {
                close $out
                measure::fail "$source includes $path, which is not there"
            }
            set line ".include $path"
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            dict for {name value} $overrides {
                if {[regsub "(\\s$name\\s*=\\s*)\\S+" $line "\\1$value" line]} {
                    lappend found $name
                }
            }
        }
        puts $out $line
    }
    close $out
    foreach name [dict keys $overrides] {
        if {$name ni $found} {
            measure::fail "$source sets no parameter $name"
        }
    }
}

# Run ngspice in the deck's folder and refuse a log with an error in it
proc deck::simulate {deck} {
    return [deck::finish [deck::start $deck]]
}

# Start ngspice on a deck in its folder, for deck::finish to wait on
proc deck::start {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b [file tail $deck] >& [file tail $log]" w]
    cd $here
    return [list $channel $log]
}

# Wait for a started run and refuse a log with an error in it
proc deck::finish {run} {
    lassign $run channel log
    set status [catch {close $channel} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        measure::fail "ngspice failed ($message), see $log"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*|^Undefined parameter.*|.*no such vector.*|^Warning from checkvalid.*} \
            $text line]} {
        measure::fail "ngspice: [string trim $line] (see $log)"
    }
    return $text
}

# Figures that a deck printed as 'name = number'
proc deck::figures {text names} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            measure::fail "the run printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

# Add lines to a written deck: netlist lines ahead of its .control, control lines ahead of its .endc
proc deck::add {deck netlist_lines control_lines} {
    set in [open $deck]
    set lines [split [read $in] "\n"]
    close $in
    foreach {name pattern} {control {^\s*\.control\s*$} end {^\s*\.endc\s*$}} {
        set found [lsearch -all -regexp -nocase $lines $pattern]
        if {[llength $found] != 1} {
            measure::fail "$deck has [llength $found] [string map {control .control end .endc} $name] lines, not one"
        }
        set $name [lindex $found 0]
    }
    set lines [linsert $lines $end {*}$control_lines]
    set lines [linsert $lines $control {*}$netlist_lines]
    set out [open $deck w]
    puts -nonewline $out [join $lines "\n"]
    close $out
}
