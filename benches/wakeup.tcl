#!/usr/bin/env tclsh
# Wake-up amplitude error

source [file join [file dirname [info script]] .. scripts measure.tcl]

proc need {name} {
    if {![info exists ::env($name)]} {
        puts stderr "wakeup: $name is not set"
        exit 2
    }
    return $::env($name)
}

set root [pwd]
set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set flo [expr {[info exists env(SIGNOFF_FLO)] ? $env(SIGNOFF_FLO) : 7e8}]
set fif [expr {$flo / 20.0}]
set frf [expr {15.0 * $flo + $fif}]
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Release pd at 5 ns; the window is the IF period that ends 100 ns later
set release 5e-9
set wake_stop [expr {$release + 100e-9}]

proc includes {} {
    global header netlist stdcells
    return [join [list ".include $header" ".include $netlist" ".include $stdcells"] "\n"]
}

# Write the wake-up run: whole macro, pd falls at 5 ns, bias reference on by 10 ns after that
set deck [open $folder/wake.sp w]
puts $deck "* wake-up from power-down\n[includes]"
foreach file {spice/hf_clockgen.spice spice/hamlet_fold_analog.spice spice/hf_sequencer.spice spice/hamlet_fold.spice benches/stimulus.spice} {
    puts $deck ".include $root/$file"
}
puts $deck [string map [list @R@ $release @R1@ [expr {$release + 50e-12}] @FRF@ $frf @FLO@ $flo] {
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} @R@ {vdd} @R1@ 0)
xpd pd pd_source vdd 0 sg13g2_buf_1

* Ports, bias reference held off in power-down, next stage
xrf rf_in rf_port freq=@FRF@
xlo lo_in lo_port flo=@FLO@
xref ibias bias_reference initial=0 delay=@R@ rise=10n
xnext out_p out_n next_stage

xdut rf_in lo_in out_p out_n ibias pd ready vdd 0 hamlet_fold
}]

# Start the counter from 110000, two tokens
foreach stage {1 2 3 4 5 6} level {1 1 0 0 0 0} {
    set q [expr {$level ? "{vdd}" : "0"}]
    set qb [expr {$level ? "0" : "{vdd}"}]
    puts $deck ".ic v(xdut.xanalog.xclockgen.q$stage)=$q v(xdut.xanalog.xclockgen.qb$stage)=$qb"
}
puts $deck [string map [list @STOP@ $wake_stop] {
* Path capacitors at the switch node's DC
.ic v(xdut.xanalog.bb1)=0 v(xdut.xanalog.bb2)=0 v(xdut.xanalog.bb3)=0 v(xdut.xanalog.bb4)=0 v(xdut.xanalog.bb5)=0 v(xdut.xanalog.bb6)=0

* Squarer input, held by leakage alone in power-down: start the operating point at mid-rail
.nodeset v(xdut.xanalog.xsquarer.in)={vdd/2} v(xdut.xanalog.xsquarer.fb)={vdd/2}
* Clock-driver supply and transconductor wells, behind their filters: start them at vdd
.nodeset v(xdut.xanalog.vdd_clk)={vdd} v(xdut.xanalog.xgm_a.nwell)={vdd} v(xdut.xanalog.xgm_b.nwell)={vdd} v(xdut.xanalog.xgm_c.nwell)={vdd}
* Go straight to gmin stepping: the plain Newton solve of the whole circuit ended in NaN
* on every node at ss for some phase driver sizes, and gmin stepping then failed from there
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set num_threads=1
save v(out_p) v(out_n)
tran 1p @STOP@ 0 2.5p
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.txt vout
rusage time
.endc
.end}]
close $deck

# Write the settled run: the conversion bench itself at the same f_LO, its includes made absolute
set source $root/benches/conversion.spice
if {[catch {open $source} in]} {
    puts stderr "wakeup: cannot read $source"
    exit 1
}
set lines [lrange [split [read $in] "\n"] 1 end]
close $in
set flo_lines 0
set deck [open $folder/settled.sp w]
puts $deck "* settled amplitude, from benches/conversion.spice\n[includes]"
foreach line $lines {
    if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
        set path [file normalize [file join [file dirname $source] $path]]
        if {![file readable $path]} {
            puts stderr "wakeup: $source includes $path, which is not there"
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
    puts stderr "wakeup: $source sets flo on $flo_lines lines, not one"
    exit 1
}

# Run both at once in the run folder, where their data files land
cd $folder
puts "wakeup: running settled and wake"
set settled_run [open "|ngspice -b settled.sp >& settled.log" w]
set wake_status [catch {exec ngspice -b wake.sp >& wake.log} wake_message wake_options]
set settled_status [catch {close $settled_run} settled_message settled_options]
foreach run {settled wake} {
    set status [set ${run}_status]
    if {$status && [lindex [dict get [set ${run}_options] -errorcode] 0] ne "NONE"} {
        puts stderr "wakeup: ngspice failed on $run ([set ${run}_message]), see $folder/$run.log"
        exit 1
    }
    set log [open $folder/$run.log]
    set text [read $log]
    close $log
    if {[regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        puts stderr "wakeup: $run: $line"
        exit 1
    }
}

# Compare the amplitude at the window with the settled one, each refused unless it is the IF tone
if {[catch {
    set table [measure::read_table $folder/conversion.txt]
    set times [measure::column $table time]
    set stop [lindex $times end]
    lassign [measure::if_tone $times [measure::column $table vout] $fif [expr {$stop - 1.0 / $fif}] $stop "settled vout"] \
        settled settled_levels
    set table [measure::read_table $folder/wake.txt]
    set times [measure::column $table time]
    lassign [measure::if_tone $times [measure::column $table vout] $fif [expr {$wake_stop - 1.0 / $fif}] $wake_stop "woken vout"] \
        woke woke_levels
    set error [expr {abs([measure::db [expr {$woke / $settled}]])}]
} message]} {
    puts stderr "wakeup: $message"
    exit 1
}
puts [format "settled_mv = %.5g" [expr {1e3 * $settled}]]
measure::tone_levels $settled_levels settled_
puts [format "woke_mv = %.5g" [expr {1e3 * $woke}]]
measure::tone_levels $woke_levels woke_
puts [format "error_db = %.4f" $error]
