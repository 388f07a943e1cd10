# Real-number model runner

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build ""
    variable sources {model/complex_math.sv model/hamlet_fold_model.sv}

    # Figures every run prints, and those of each mode
    variable always {gain_db h13 h14 h15 h17 hr14_db hr13_db hr17_db sum15 sum14 sum13 sum17}
    variable by_mode {
        gain {}
        direct {h15_td h14_td current15_re current15_im current15_td_re current15_td_im}
        transient {gain_td_db hr14_td_db hr13_td_db hr17_td_db}
        port {gain_td_db}
        compression {gain_td_db p1db_dbm}
        rejection {flo_hz worst_k worst_rejection_db rejection_p15_db}
        harmonics {}
        noise {noise_f0 noise_source0 noise_switch0 noise_dsb0}
    }
}

# Build folder for the compiled model; build/model/ of the source tree unless set
proc model::build_folder {{folder ""}} {
    variable build
    variable root
    if {$folder ne ""} {
        set build [file normalize $folder]
    }
    if {$build eq ""} {
        return [file join $root build model]
    }
    return $build
}

# Compile the model unless the image is newer than every source
proc model::compile {} {
    variable root
    variable sources
    set folder [build_folder]
    set image [file join $folder hamlet_fold_model.vvp]
    set paths {}
    set stale [expr {![file exists $image]}]
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "model: source $path is not there"
        }
        lappend paths $path
        if {!$stale && [file mtime $path] > [file mtime $image]} {
            set stale 1
        }
    }
    if {!$stale} {
        return $image
    }

    # Compile to a private name first, so a run started alongside never sees half an image
    file mkdir $folder
    set partial $image.[pid]
    if {[catch {exec iverilog -g2012 -Wall -o $partial {*}$paths 2>@1} message]} {
        file delete -force $partial
        error "model: iverilog failed: $message"
    }
    file rename -force $partial $image
    return $image
}

# Run the model on one parameter file and return its figures as a dict
proc model::run {params args} {
    variable always
    variable by_mode
    set params [file normalize $params]
    if {![file readable $params]} {
        error "model: parameter file $params is not there"
    }
    set image [compile]
    set status [catch {exec vvp -n $image +params=$params {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        set reason [lsearch -inline -regexp [split $output "\n"] {error|FATAL}]
        if {$reason eq ""} {
            set reason [string trim [lindex [split [string trim $output] "\n"] end]]
        }
        error "model: run on $params failed: $reason"
    }

    # Refuse errors, warnings and anything that is not a number
    set figures [dict create]
    set mode gain
    foreach word $args {
        regexp {^\+mode=(\S+)$} $word -> mode
    }
    set done 0
    foreach line [split $output "\n"] {
        if {[regexp -nocase {error|fatal|warning|sorry} $line]} {
            error "model: run on $params printed: [string trim $line]"
        }
        if {[string trim $line] eq "model: done"} {
            set done 1
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "model: $name = $value is not a number (run on $params)"
            }
            dict set figures $name $value
        }
    }
    if {!$done} {
        error "model: run on $params did not finish"
    }
    if {![dict exists $by_mode $mode]} {
        error "model: unknown mode $mode"
    }
    foreach name [concat $always [dict get $by_mode $mode]] {
        if {![dict exists $figures $name]} {
            error "model: run on $params printed no $name"
        }
    }
    return $figures
}

# One figure of a run, or an error that names it
proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model: the run printed no $name"
    }
    return [dict get $figures $name]
}
