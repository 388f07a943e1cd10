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
set settle_stop [expr {3e-9 + 12e-9 + 1.0 / $fif}]

# Circuit parts shared by both runs
set common [string map [list @FRF@ $frf @FLO6@ [expr {6.0 * $flo}]] {
* RF port, -40 dBm available from 50 ohm
vrf rf_source 0 sin(0 6.325m @FRF@)
rrf rf_source rf_in 50

* LO, 0 dBm available from 50 ohm at 6 f_LO
vlo lo_source 0 sin(0 0.6325 @FLO6@)
rlo lo_source lo_in 50

* Next stage
cout_p out_p 0 0.3p
cout_n out_n 0 0.3p
rout out_p out_n 20k
}]

proc includes {} {
    global header netlist stdcells root
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".include $root/spice/hf_clockgen.spice" \
        ".include $root/spice/hamlet_fold_analog.spice" \
        ".include $root/spice/hf_sequencer.spice" \
        ".include $root/spice/hamlet_fold.spice"] "\n"]
}

proc control {stop step maxstep data} {
    return [string map [list @STOP@ $stop @STEP@ $step @MAX@ $maxstep @DATA@ $data] {
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(out_p) v(out_n)
tran @STEP@ @STOP@ 0 @MAX@
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata @DATA@ vout
rusage time
.endc
.end
}]
}

# Write the wake-up run: whole macro, pd falls at 5 ns, bias reference on by 10 ns after that
set deck [open $folder/wake.sp w]
puts $deck "* wake-up from power-down\n[includes]\n$common"
puts $deck [string map [list @R@ $release @R1@ [expr {$release + 50e-12}] @B@ [expr {$release + 10e-9}]] {
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} @R@ {vdd} @R1@ 0)
xpd pd pd_source vdd 0 sg13g2_buf_1
iref 0 ibias pwl(0 0 @R@ 0 @B@ 50u)
rref ibias 0 10meg
cref ibias 0 0.2p
xdut rf_in lo_in out_p out_n ibias pd ready vdd 0 hamlet_fold
}]

# Start the counter from 110000, two tokens
foreach stage {1 2 3 4 5 6} level {1 1 0 0 0 0} {
    set q [expr {$level ? "{vdd}" : "0"}]
    set qb [expr {$level ? "0" : "{vdd}"}]
    puts $deck ".ic v(xdut.xanalog.xclockgen.q$stage)=$q v(xdut.xanalog.xclockgen.qb$stage)=$qb"
}
puts $deck [control $wake_stop 1p 2.5p wake.txt]
close $deck

# Write the settled run: analog top, counter released 3 ns after clk starts
set deck [open $folder/settled.sp w]
puts $deck "* settled amplitude\n[includes]\n$common"
puts $deck {
vdd vdd 0 {vdd}
xpd pd vdd 0 sg13g2_tielo
xbias_en bias_en vdd 0 sg13g2_tiehi
xpre_en pre_en vdd 0 sg13g2_tielo
vrelease release 0 pwl(0 0 3n 0 3.05n {vdd})
xrelease cnt_rst_n release vdd 0 sg13g2_buf_1
iref 0 ibias dc 50u
rref ibias 0 10meg
cref ibias 0 0.2p
xdut rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd 0 hamlet_fold_analog
}
puts $deck [control $settle_stop 1p 2.5p settled.txt]
close $deck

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

# Compare the amplitude at the window with the settled one
if {[catch {
    set table [measure::read_table $folder/settled.txt]
    set times [measure::column $table time]
    set stop [lindex $times end]
    set settled [measure::amplitude $times [measure::column $table vout] $fif [expr {$stop - 1.0 / $fif}] $stop]
    set table [measure::read_table $folder/wake.txt]
    set times [measure::column $table time]
    set woke [measure::amplitude $times [measure::column $table vout] $fif [expr {$wake_stop - 1.0 / $fif}] $wake_stop]
    set error [expr {abs([measure::db [expr {$woke / $settled}]])}]
} message]} {
    puts stderr $message
    exit 1
}
puts [format "settled_mv = %.5g" [expr {1e3 * $settled}]]
puts [format "woke_mv = %.5g" [expr {1e3 * $woke}]]
puts [format "error_db = %.4f" $error]
