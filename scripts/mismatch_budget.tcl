#!/usr/bin/env tclsh
# Falling-edge timing budget over the samples of model_mismatch runs

if {[llength $argv] < 1} {
    puts stderr "usage: mismatch_budget.tcl RUN_FOLDER ..."
    puts stderr "  each RUN_FOLDER holds sample folders with stages.txt (build/signoff/NAME/spec/model_mismatch)"
    exit 2
}

set columns {ff_ps driver_ps last_ps total_ps high_pct}

# Read one sample's stage table into {column {phase1 .. phase6}}, with each rising edge from its LO period
proc read_stages {path} {
    global columns
    set in [open $path]
    set lines [split [string trim [read $in]] "\n"]
    close $in
    if {[lindex $lines 0] ne "phase [join $columns]" || [llength $lines] != 7} {
        error "$path is not a table of six phases"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        foreach name $columns value [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![string is double -strict $value]} {
                error "$path: '$line' holds a value that is not a number"
            }
            dict lappend table $name $value
        }
    }
    set params [file join [file dirname $path] params.txt]
    if {[catch {open $params} in]} {
        error "no $params beside $path"
    }
    if {![regexp -line {^flo\s+(\S+)$} [read $in] -> flo] || ![string is double -strict $flo]} {
        close $in
        error "$params gives no flo"
    }
    close $in
    foreach total [dict get $table total_ps] high [dict get $table high_pct] {
        dict lappend table rise_ps [expr {$total - $high / 100.0 / $flo * 1e12}]
    }
    return $table
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Pooled spread of one phase's own error: each sample's six values less their mean, then each
# phase's mean over the samples removed, so that neither a shared delay nor a fixed skew counts
proc pooled_sigma {samples name} {
    set count [llength $samples]
    set residuals {}
    foreach sample $samples {
        set values [dict get $sample $name]
        set centre [mean $values]
        set row {}
        foreach value $values {
            lappend row [expr {$value - $centre}]
        }
        lappend residuals $row
    }
    set sum 0.0
    for {set phase 0} {$phase < 6} {incr phase} {
        set column {}
        foreach row $residuals {
            lappend column [lindex $row $phase]
        }
        set centre [mean $column]
        foreach value $column {
            set sum [expr {$sum + ($value - $centre) ** 2}]
        }
    }
    return [expr {sqrt($sum / (6 * ($count - 1)) * 6.0 / 5.0)}]
}

foreach folder $argv {
    set samples {}
    foreach path [lsort -dictionary [glob -nocomplain -directory $folder */stages.txt]] {
        if {[catch {lappend samples [read_stages $path]} message]} {
            puts stderr "mismatch_budget: $message"
            exit 1
        }
    }
    if {[llength $samples] < 2} {
        puts stderr "mismatch_budget: $folder holds [llength $samples] samples with stages.txt, fewer than two"
        exit 1
    }
    puts "mismatch_budget: $folder, [llength $samples] samples"
    puts "| run | samples | falling edge, ps | rising edge, ps | duty, % | divide-by-3 flip-flop, ps | edge driver, ps | last stage, ps |"
    set line [format "| %s | %d |" [file tail [file dirname [file dirname $folder]]] [llength $samples]]
    foreach name {total_ps rise_ps high_pct ff_ps driver_ps last_ps} {
        append line [format " %.2f |" [pooled_sigma $samples $name]]
    }
    puts $line
}
