# hf_core layout

set out [file normalize build/layout]
file mkdir $out
cd $out
units microns
drc off
load hf_core -silent

# Slots left to right, with the path of the half that sits above the centre
set slots {-17.5 1  -10.5 4  -3.5 2  3.5 5  10.5 3  17.5 6}
set slot_pitch 7.0
set column_pitch 10.0
set reach 31.0
set track_pitch 1.2

# Leg offsets from a slot centre: phase, phase input and baseband
array set leg {ph 2.0 phb 3.2 bb -1.3}

# Rails and the capacitor array above the cells
set fan [expr {$reach + 15.3}]
set vdd_rail [expr {$reach + 16.3}]
set bb_via [expr {$reach + 18.4}]
set plane_bottom [expr {$reach + 19.9}]
set vss_via [expr {$reach + 20.4}]
set cap_row1 [expr {$reach + 25.9}]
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

# Paint a shape of the cell at (x, y) and of its twin
proc local {x y layer x1 y1 x2 y2} {
    twin $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Place a device at (x, y) and its twin, turned by 180 degrees
proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    box [expr {-$x}] [expr {-$y}] [expr {-$x}] [expr {-$y}]
    getcell $cell 180 child 0 0 parent [expr {-$x}] [expr {-$y}]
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
# Every device has gate contacts at both ends, and the fingers of a device share
# one gate bar: with one contact the generator leaves pSD too close to the bare
# gate end (pSD.i, pSD.j), and two separate gate pads sit 0.08 um apart (M1.b).
set switch [make sg13_lv_nmos w 4 l 0.13 nf 2 guard 1 topc 1 botc 1 conn_gates 1]

# The buffers get metal2 only on the middle of the strips that carry ph or vdd,
# and no via1 on their gate contacts, because every generated strip and pad of
# these two devices loads ph or phb.
set pulldown [make sg13_lv_nmos w 2 l 0.13 nf 2 guard 1 topc 1 botc 1 conn_gates 1 viadrn 0 viasrc 40 viagate 0]
set pullup [make sg13_lv_pmos w 3 l 0.13 nf 1 guard 1 topc 1 botc 1 viadrn 40 viasrc 40 viagate 0]
set unit [make cap_cmim w 8.16 l 8.16]
select clear

set track 0
foreach {x path} $slots {
    # Place the cell, its twin and the capacitor column of its path
    set y [expr {$reach - abs($x + $leg(ph))}]
    set column [expr {$x * $column_pitch / $slot_pitch}]
    place $switch $x [expr {$y + 2.75}]
    place $pulldown $x [expr {$y + 7.63}]
    place $pullup $x [expr {$y + 12.22}]
    place $unit $column $cap_row1
    place $unit $column $cap_row2

    # Tie the switch gates to the buffer output
    local $x $y metal2 -0.51 4.825 2.1 5.115
    local $x $y via2 1.9 4.87 2.1 5.07
    local $x $y via2 -0.355 4.87 -0.155 5.07
    local $x $y via2 -0.1 7.53 0.1 7.73
    local $x $y via2 -0.355 12.12 -0.155 12.32
    local $x $y metal3 -0.355 4.825 -0.155 12.37
    local $x $y metal3 -0.355 7.48 0.15 7.78

    # Join the buffer gates
    # The gate contacts carry no via1, so the three bars that are used or stand
    # alone are widened on metal1 (V1.c, M1.d).
    local $x $y metal1 -0.51 8.745 0.51 8.955
    local $x $y metal1 -0.215 10.395 0.215 10.605
    local $x $y metal1 -0.215 13.835 0.215 14.045
    local $x $y via1 -0.1 8.75 0.1 8.95
    local $x $y via1 -0.1 10.4 0.1 10.6
    local $x $y metal2 -0.1 8.7 0.1 10.65
    local $x $y metal2 -0.1 9.6 3.3 9.9
    local $x $y via2 3.1 9.65 3.3 9.85

    # Join the switch sources and fan them out to the capacitor column
    local $x $y via2 -0.61 2.65 -0.41 2.85
    local $x $y via2 0.41 2.65 0.61 2.85
    local $x $y metal3 -1.4 2.6 0.61 2.9
    local $x $y via3 -0.1 2.65 0.1 2.85
    local $x 0 metal4 -0.1 [expr {$y + 2.6}] 0.1 [expr {$fan + 0.1}]
    local 0 0 metal4 [expr {$x - 0.1}] [expr {$fan - 0.1}] [expr {$column + 0.1}] [expr {$fan + 0.1}]
    local $column 0 metal4 -0.1 [expr {$fan - 0.1}] 0.1 [expr {$bb_via - 0.5}]
    local $column 0 via4 -0.1 [expr {$bb_via - 0.75}] 0.1 [expr {$bb_via - 0.55}]
    local $column 0 metal5 -0.6 [expr {$bb_via - 1.0}] 0.6 [expr {$bb_via + 0.7}]
    local $column 0 via5 -0.45 [expr {$bb_via - 0.35}] 0.45 [expr {$bb_via + 0.55}]
    local $column 0 metal6 -1.0 [expr {$bb_via - 0.8}] 1.0 $cap_row2

    # Strap the switch drain to the hub, under the bottom gate bar on metal3
    local $x $y via2 -0.1 0.95 0.1 2.3
    local $x $y metal3 -0.19 -0.45 0.19 2.35
    local $x $y via2 -0.14 -0.4 0.14 0.0
    local $x 0 metal2 -0.9 0 0.9 [expr {$y + 0.1}]

    # Tie the pull-down source and both NMOS rings to vss
    local $x $y metal1 0.55 7.48 1.0 7.78
    local $x $y metal1 -1.0 7.48 -0.55 7.78
    local $x $y metal1 0.7 5.3 1.1 6.1
    local $x $y metal1 -1.15 7.38 -0.9 7.88
    local $x $y via1 -1.125 7.53 -0.925 7.73
    local $x 0 metal2 -1.15 [expr {$y + 7.38}] -0.9 [expr {$vss_via + 0.3}]
    local $x 0 via2 -1.125 [expr {$vss_via - 0.7}] -0.925 [expr {$vss_via - 0.5}]
    local $x 0 metal3 -1.2 [expr {$vss_via - 0.8}] -0.85 [expr {$vss_via + 0.2}]
    local $x 0 via3 -1.125 [expr {$vss_via - 0.3}] -0.925 [expr {$vss_via - 0.1}]
    local $x 0 metal4 -1.2 [expr {$vss_via - 0.4}] -0.85 [expr {$vss_via + 0.5}]
    local $x 0 via4 -1.125 [expr {$vss_via + 0.1}] -0.925 [expr {$vss_via + 0.3}]

    # Tie the pull-up source and its ring to vdd
    local $x $y metal1 0.3 12.07 0.75 12.37
    local $x $y via2 0.155 12.12 0.355 12.32
    local $x 0 metal3 0.155 [expr {$y + 12.07}] 0.355 [expr {$vdd_rail + 0.5}]

    # Cross to the twin on a track of the central band
    # Every ph tie has the same length, because each cell is lowered by as
    # much as its ph leg lies off the centre line.
    foreach {net start} [list ph 5.115 phb 9.9 bb 2.9] {
        set x_leg [expr {$x + $leg($net)}]
        set top [expr {$y + $start}]
        set level [expr {($track - 8.5) * $track_pitch}]
        rect metal3 [expr {$x_leg - 0.1}] $top [expr {$x_leg + 0.1}] [expr {$level - 0.15}]
        rect metal3 [expr {-$x_leg - 0.1}] [expr {-$top}] [expr {-$x_leg + 0.1}] [expr {$level + 0.15}]
        set span [expr {abs($x_leg) + 0.1}]
        foreach end [list $x_leg [expr {-$x_leg}]] {
            rect via3 [expr {$end - 0.1}] [expr {$level - 0.1}] [expr {$end + 0.1}] [expr {$level + 0.1}]
        }
        if {$net eq "bb"} {
            foreach end [list $x_leg [expr {-$x_leg}]] {
                set inward [expr {$end > 0 ? -1 : 1}]
                rect metal4 [expr {$end - 0.1 * $inward}] [expr {$level - 0.15}] [expr {$end + 0.55 * $inward}] [expr {$level + 0.15}]
                set via_x [expr {$end + 0.35 * $inward}]
                rect via4 [expr {$via_x - 0.1}] [expr {$level - 0.1}] [expr {$via_x + 0.1}] [expr {$level + 0.1}]
            }
            rect metal5 -$span [expr {$level - 0.15}] $span [expr {$level + 0.15}]
            box 0 $level 0 $level
            label bb$path c metal5
        } else {
            rect metal4 -$span [expr {$level - 0.15}] $span [expr {$level + 0.15}]
            if {$net eq "phb"} {
                box 0 $level 0 $level
                label phb$path c metal4
            }
        }
        incr track
    }
}

# Draw the hub, the rails, the vss plane and their joins across the centre
# The joins run 2 um clear of the outer phb legs, which they would otherwise load.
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
