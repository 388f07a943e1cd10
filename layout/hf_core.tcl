# hf_core layout

set out [file normalize build/layout]
file mkdir $out
cd $out
units microns
drc off
load hf_core -silent

# Finger widths of the device halves (um), two fingers each except the hold NMOS
set switch_finger 4.0
set fall_finger 4.0
set hold_width 1.0
set pmos_finger 4.0

# Slots left to right, with the path of the half that sits above the centre
set slots {-17.5 1  -10.5 4  -3.5 2  3.5 5  10.5 3  17.5 6}
set slot_pitch 7.0
set column_pitch 10.0
set shift 0.6
set track_pitch 1.2

# Leg offsets from a slot centre, positive towards the centre of the core
array set leg {ph 1.6 bb -1.6 e -2.8 st -4.0}
array set steering {1 sb1 2 sb2 3 sb3 4 s1 5 s2 6 s3}
array set pair_edge {1 e1 2 e2 3 e3 4 e1 5 e2 6 e3}

# Tracks of the central band from the bottom up
# Every ph and e track lies between two quiet tracks (steering or baseband),
# and e2 must stay in the middle. The ph legs of paths 1 and 6, and of 3 and 4,
# run side by side in one column. These phases follow each other, and their
# coupling would slow the sampling edge, so their tracks are two apart. The rest
# of the order was chosen by extraction, so that the phases of each pair see
# the same load on their falling edge within 0.1 fF.
set tracks {s2 ph1 bb4 ph6 bb2 ph5 sb2 ph2 s1 s3 e2 sb3 e1 bb3 e3 bb6 ph4 bb1 ph3 bb5 sb1}
set middle [expr {([llength $tracks] - 1) / 2}]
foreach net $tracks {
    set level($net) [expr {([lsearch $tracks $net] - $middle) * $track_pitch}]
}

# Guard ring and gate bar of a device, from its centre
proc ring {finger} {
    expr {$finger / 2.0 + 0.74}
}
proc bar {finger} {
    expr {$finger / 2.0 + 0.22}
}

# Stack the devices of a half-cell from the switch up
# Each NMOS has a ring of its own, 0.4 um from the next, while the two PMOS share one.
set fall_y [expr {[ring $switch_finger] + 0.4 + [ring $fall_finger]}]
set hold_y [expr {$fall_y + [ring $fall_finger] + 0.4 + [ring $hold_width]}]
set steer_y [expr {$hold_y + [ring $hold_width] + 0.3 + $pmos_finger / 2.0 + 1.05}]
set edge_y [expr {$steer_y + 2 * [ring $pmos_finger] - 0.3}]

# Tap the fall NMOS a fixed height above its bottom gate bar
# A narrower fall NMOS placed on the same bottom edge then keeps every join.
set fall_bar [expr {$fall_y - [bar $fall_finger]}]
set fall_tap [expr {$fall_bar + 1.0}]

# Set the heights of the band, the cells, the rails and the capacitor array
set outer 0
set inner $slot_pitch
foreach {slot path} $slots {
    set offset [expr {$slot < 0 ? -$slot : $slot - $shift}]
    set outer [expr {max($outer, $offset)}]
    set inner [expr {min($inner, $offset)}]
}
set band [expr {$middle * $track_pitch + 0.15}]
set reach [expr {$outer + [ring $switch_finger] + $band + 0.6}]
set vdd_rail [expr {$reach - $inner + $edge_y + [ring $pmos_finger] + 0.5}]
set fan [expr {$vdd_rail + 1.2}]
set bb_via [expr {$fan + 3.1}]
set plane_bottom [expr {$bb_via + 1.5}]
set vss_via [expr {$bb_via + 2.0}]
set cap_row1 [expr {$bb_via + 7.5}]
set cap_row2 [expr {$cap_row1 + 10.0}]
set plane_top [expr {$cap_row2 + 5.0}]

# Paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a shape and its point image through the centre, where the twin half sits
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]
}

# Paint a shape of the current half-cell and of its twin
proc local {layer x1 y1 x2 y2} {
    global cell
    lassign $cell x y inward
    twin $layer [expr {$x + $inward * $x1}] [expr {$y + $y1}] [expr {$x + $inward * $x2}] [expr {$y + $y2}]
}

# Place a cell at (x, y) and its twin, turned by 180 degrees
proc place {name x y {upper 0} {lower 180}} {
    box $x $y $x $y
    getcell $name $upper child 0 0 parent $x $y
    box [expr {-$x}] [expr {-$y}] [expr {-$x}] [expr {-$y}]
    getcell $name $lower child 0 0 parent [expr {-$x}] [expr {-$y}]
}

# Place a device of the current half-cell and its twin
# The half-cells right of the centre are mirror images of those on the left.
proc device {name x y} {
    global cell
    lassign $cell cx cy inward
    set orientation [expr {$inward > 0 ? {0 180} : {h v}}]
    place $name [expr {$cx + $inward * $x}] [expr {$cy + $y}] {*}$orientation
}

# Generate a device with the kit's generator and keep only its cell
proc make {device args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device proto {*}$args
    set cell [instance list celldef proto]
    select cell proto
    delete
    return $cell
}

# Generate one half of each device
# Every device has gate contacts at both ends with its fingers on one gate bar:
# with one contact the generator leaves pSD too close to the bare gate end
# (pSD.i, pSD.j), and two separate gate pads sit 0.08 um apart (M1.b). The
# gate bars get no via1 from the generator, and the strips only as much metal2
# as their joins need, because every strip and pad here loads ph or e. The
# generator's "source" is the middle strip of a two-finger device.
set switch [make sg13_lv_nmos w $switch_finger l 0.13 nf 2 guard 1 topc 1 botc 1 conn_gates 1 viasrc 90 viadrn 40 viagate 0]
set fall [make sg13_lv_nmos w $fall_finger l 0.13 nf 2 guard 1 topc 1 botc 1 conn_gates 1 viasrc 80 viadrn 0 viagate 0]
set hold [make sg13_lv_nmos w $hold_width l 0.13 nf 1 guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 70 viagate 0]
set steer_pmos [make sg13_lv_pmos w $pmos_finger l 0.13 nf 2 guard 1 topc 1 botc 1 conn_gates 1 viasrc 40 viadrn 90 viagate 0]
set edge_pmos [make sg13_lv_pmos w $pmos_finger l 0.13 nf 2 guard 1 topc 1 botc 1 conn_gates 1 viasrc 40 viadrn 0 viagate 0]
set unit [make cap_cmim w 8.16 l 8.16]
select clear

# Contact a gate bar and lead it out on metal2 to a leg
proc gate {y centre half contact reach} {
    local metal1 [expr {$centre - $half}] [expr {$y - 0.105}] [expr {$centre + $half}] [expr {$y + 0.105}]
    local via1 [expr {$contact - 0.1}] [expr {$y - 0.1}] [expr {$contact + 0.1}] [expr {$y + 0.1}]
    local metal2 [expr {min($centre - $half, $reach - 0.1)}] [expr {$y - 0.145}] [expr {max($centre + $half, $reach + 0.1)}] [expr {$y + 0.145}]
    local via2 [expr {$reach - 0.1}] [expr {$y - 0.1}] [expr {$reach + 0.1}] [expr {$y + 0.1}]
}

# Tie a strip to the guard ring beside it on metal1
proc strap {x y} {
    set side [expr {$x < 0 ? -1 : 1}]
    local metal1 [expr {$side * 0.6}] [expr {$y - 0.15}] [expr {$side * 0.95}] [expr {$y + 0.15}]
}

# Take the inner side of a ring up to metal2 and across to the vss riser
proc ring_tap {y to} {
    local metal1 0.9 [expr {$y - 0.25}] 1.15 [expr {$y + 0.25}]
    local via1 0.925 [expr {$y - 0.1}] 1.125 [expr {$y + 0.1}]
    local metal2 0.9 [expr {$y - 0.15}] $to [expr {$y + 0.15}]
}

# Draw a leg of the current half-cell down to its track, and the twin's leg up to it
# Legs and tracks are both 0.2 um wide, so that a route has the same resistance
# whichever share of its length runs on Metal3.
proc tie {x top level} {
    rect metal3 [expr {$x - 0.1}] [expr {$level - 0.15}] [expr {$x + 0.1}] $top
    rect metal3 [expr {-$x - 0.1}] [expr {-$top}] [expr {-$x + 0.1}] [expr {$level + 0.15}]
    foreach end [list $x [expr {-$x}]] {
        rect via3 [expr {$end - 0.1}] [expr {$level - 0.1}] [expr {$end + 0.1}] [expr {$level + 0.1}]
    }
}

set switch_bar [bar $switch_finger]
set hold_bar [expr {$hold_y + [bar $hold_width]}]
set steer_bar [expr {$steer_y - [bar $pmos_finger]}]
set edge_bar [expr {$edge_y + [bar $pmos_finger]}]
set steer_tap [expr {$steer_y - 0.5}]
set vss_riser 1.8

foreach {slot path} $slots {
    # Place the half-cell, its twin and the capacitor column of its path
    # Cells right of the centre sit one shift further in and up, so that
    # the legs of the two rows interleave in the band.
    set inward [expr {$slot < 0 ? 1 : -1}]
    set x [expr {$slot < 0 ? $slot : $slot - $shift}]
    set y [expr {$reach - abs($x)}]
    set cell [list $x $y $inward]
    set column [expr {$slot * $column_pitch / $slot_pitch}]
    device $switch 0 0
    device $fall 0 $fall_y
    device $hold 0.255 $hold_y
    device $steer_pmos 0 $steer_y
    device $edge_pmos 0 $edge_y
    place $unit $column $cap_row1
    place $unit $column $cap_row2

    # Join ph: switch gate, fall and hold drains, steering PMOS drain
    gate $switch_bar 0 0.51 -0.3 $leg(ph)
    local via2 -0.1 [expr {$switch_bar - 0.1}] 0.1 [expr {$switch_bar + 0.1}]
    foreach tap [list $fall_tap $hold_y $steer_tap] {
        local via2 -0.1 [expr {$tap - 0.1}] 0.1 [expr {$tap + 0.1}]
    }
    local metal2 -0.13 [expr {$hold_y - 0.3}] 0.13 [expr {$hold_y + 0.3}]
    local metal3 -0.1 [expr {$switch_bar - 0.145}] 0.1 [expr {$steer_tap + 0.145}]

    # Lead e and the steering net out to their legs
    gate $fall_bar 0 0.51 0 $leg(e)
    gate $edge_bar 0 0.51 0 $leg(e)
    gate $hold_bar 0.255 0.255 0.255 $leg(st)
    local metal1 0 [expr {$hold_y - [bar $hold_width] - 0.105}] 0.51 [expr {$hold_y - [bar $hold_width] + 0.105}]
    gate $steer_bar 0 0.51 0 $leg(st)

    # Join x from the outer strips of the steering PMOS to the middle strip of the edge PMOS
    set joint [expr {$steer_y + [ring $pmos_finger] - 0.15}]
    local metal2 -0.61 [expr {$steer_y + 1.5}] -0.41 [expr {$joint + 0.145}]
    local metal2 0.41 [expr {$steer_y + 1.5}] 0.61 [expr {$joint + 0.145}]
    local metal2 -0.61 [expr {$joint - 0.145}] 0.61 [expr {$joint + 0.145}]
    local metal2 -0.1 [expr {$joint - 0.145}] 0.1 [expr {$edge_y - 0.6}]

    # Tie the pull-down sources and the NMOS rings to vss
    strap -0.51 $fall_tap
    strap 0.51 $fall_tap
    strap 0.51 $hold_y
    ring_tap $fall_tap [expr {$vss_riser + 0.1}]
    ring_tap $hold_y [expr {$vss_riser + 0.1}]
    local metal2 [expr {$vss_riser - 0.1}] [expr {$fall_tap - 0.15}] [expr {$vss_riser + 0.1}] [expr {$vss_via + 0.3 - $y}]
    local via2 [expr {$vss_riser - 0.1}] [expr {$vss_via - 0.7 - $y}] [expr {$vss_riser + 0.1}] [expr {$vss_via - 0.5 - $y}]
    local metal3 [expr {$vss_riser - 0.15}] [expr {$vss_via - 0.8 - $y}] [expr {$vss_riser + 0.15}] [expr {$vss_via + 0.2 - $y}]
    local via3 [expr {$vss_riser - 0.1}] [expr {$vss_via - 0.3 - $y}] [expr {$vss_riser + 0.1}] [expr {$vss_via - 0.1 - $y}]
    local metal4 [expr {$vss_riser - 0.15}] [expr {$vss_via - 0.4 - $y}] [expr {$vss_riser + 0.15}] [expr {$vss_via + 0.5 - $y}]
    local via4 [expr {$vss_riser - 0.1}] [expr {$vss_via + 0.1 - $y}] [expr {$vss_riser + 0.1}] [expr {$vss_via + 0.3 - $y}]

    # Tie the pull-up sources and the PMOS ring to vdd
    strap -0.51 $edge_y
    strap 0.51 $edge_y
    local metal1 0.9 [expr {$edge_y - 0.25}] 1.15 [expr {$edge_y + 0.25}]
    local via1 0.925 [expr {$edge_y - 0.1}] 1.125 [expr {$edge_y + 0.1}]
    local metal2 0.9 [expr {$edge_y - 0.15}] 1.15 [expr {$edge_y + 0.65}]
    local via2 0.925 [expr {$edge_y + 0.4}] 1.125 [expr {$edge_y + 0.6}]
    local metal3 0.9 [expr {$edge_y + 0.35}] 1.15 [expr {$vdd_rail + 0.5 - $y}]

    # Join the switch sources and fan them out to the capacitor column
    local via2 -0.61 -0.1 -0.41 0.1
    local via2 0.41 -0.1 0.61 0.1
    local metal3 [expr {$leg(bb) - 0.1}] -0.15 0.66 0.15
    local via3 [expr {$leg(bb) - 0.1}] -0.1 [expr {$leg(bb) + 0.1}] 0.1
    local metal4 [expr {$leg(bb) - 0.1}] -0.15 [expr {$leg(bb) + 0.1}] [expr {$fan + 0.1 - $y}]
    set riser [expr {$x + $inward * $leg(bb)}]
    twin metal4 [expr {min($riser, $column) - 0.1}] [expr {$fan - 0.1}] [expr {max($riser, $column) + 0.1}] [expr {$fan + 0.1}]
    twin metal4 [expr {$column - 0.1}] [expr {$fan - 0.1}] [expr {$column + 0.1}] [expr {$bb_via - 0.5}]
    twin via4 [expr {$column - 0.1}] [expr {$bb_via - 0.75}] [expr {$column + 0.1}] [expr {$bb_via - 0.55}]
    twin metal5 [expr {$column - 0.6}] [expr {$bb_via - 1.0}] [expr {$column + 0.6}] [expr {$bb_via + 0.7}]
    twin via5 [expr {$column - 0.45}] [expr {$bb_via - 0.35}] [expr {$column + 0.45}] [expr {$bb_via + 0.55}]
    twin metal6 [expr {$column - 1.0}] [expr {$bb_via - 0.8}] [expr {$column + 1.0}] $cap_row2

    # Strap the switch drain to the hub
    local metal2 -0.1 -1.9 0.1 -1.6
    local metal2 -0.9 -1.9 0.9 [expr {-$y}]

    # Run each leg to its track in the band
    # Every tie has the same length, because each half-cell is lowered by as
    # much as it stands off the centre line.
    foreach {net top} [list ph [expr {$switch_bar + 0.145}] bb 0.15 st [expr {$steer_bar + 0.145}] e [expr {$edge_bar + 0.145}]] {
        set name [expr {$net eq "st" ? $steering($path) : $net eq "e" ? $pair_edge($path) : "$net$path"}]
        set x_leg [expr {$x + $inward * $leg($net)}]
        tie $x_leg [expr {$y + $top}] $level($name)
        if {$net eq "e"} {
            lappend branches($name) $x_leg [expr {$y + $fall_bar}]
            continue
        }
        set span [expr {abs($x_leg) + 0.15}]
        rect metal4 -$span [expr {$level($name) - 0.1}] $span [expr {$level($name) + 0.1}]
        if {$net eq "ph"} {
            puts [format "hf_core: %s tie %.2f um" $name [expr {2 * (abs($x_leg) + $y + $switch_bar)}]]
        } else {
            box 0 $level($name) 0 $level($name)
            label $name c metal4
        }
    }
}

# Draw each e track and label its port where the four routes have equal length
# The port sits at x = level on the track of a pair whose upper halves stand left
# of the centre, and at x = -level for one on the right. A pair that straddles
# the centre has its port at the centre, so its track must lie at level 0.
foreach name {e1 e2 e3} {
    set xs {}
    set sides {}
    foreach {x_leg tap} $branches($name) {
        lappend xs $x_leg [expr {-$x_leg}]
        lappend sides [expr {$x_leg < 0 ? -1 : 1}]
    }
    set xs [lsort -real $xs]
    rect metal4 [expr {[lindex $xs 0] - 0.15}] [expr {$level($name) - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$level($name) + 0.1}]
    if {[lindex $sides 0] != [lindex $sides 1]} {
        if {$level($name) != 0} {
            error "hf_core: $name straddles the centre, so its track must lie at level 0"
        }
        set root 0.0
    } else {
        set root [expr {-[lindex $sides 0] * $level($name)}]
    }
    box $root $level($name) $root $level($name)
    label $name c metal4
    set lengths {}
    foreach {x_leg tap} $branches($name) {
        foreach sign {1 -1} {
            lappend lengths [format %.2f [expr {abs($sign * $x_leg - $root) + abs($sign * $tap - $level($name))}]]
        }
    }
    puts [format "hf_core: %s port at (%.2f, %.2f), routes to the fall NMOS gates %s um" $name $root $level($name) $lengths]
}

# Draw the hub, the rails, the vss plane and their joins across the centre
rect metal2 -18.4 -1.0 18.4 1.0
twin metal3 -23.3 [expr {$vdd_rail - 0.1}] 23.3 [expr {$vdd_rail + 0.5}]
twin metal3 22.7 [expr {$vdd_rail + 0.5}] 23.3 [expr {-$vdd_rail - 0.5}]
twin metal5 -30.2 $plane_bottom 30.2 $plane_top
twin metal5 29.2 $plane_bottom 30.2 [expr {-$plane_bottom}]

# Label the remaining ports
foreach {name layer x y} [list sw metal2 0 0 vdd metal3 0 [expr {$vdd_rail + 0.2}] vss metal5 0 [expr {$plane_bottom + 0.3}]] {
    box $x $y $x $y
    label $name c $layer
}

# Write the layout
select top cell
puts "hf_core: [llength [cellname list children hf_core]] device cells, box [box values]"
gds write $out/hf_core.gds
puts "hf_core: wrote $out/hf_core.gds"
quit -noprompt
