# Phase wiring of the drawn core

## Seen

The first draw of hf_core passed DRC and LVS, but its extraction put 22 to 27 fF of wire on each phase net (ph1 to ph6), with 8.6 to 11.6 fF of that between ph and phb of the same path. The core_conversion testbench gave -2.46 dB at tt on the extracted core and -1.25 dB on the schematic without wire loads.

In the whole macro the loss is larger. The conversion bench at tt with the extracted core of commit 223e447 gave 6.97 dB at -40 C and 3.34 dB at 85 C, where the schematic with its estimated wire loads gave 10.54 dB and 6.85 dB.

## Cause

Splitting each buffer and switch into halves about one centre needs a tie between the two halves of every phase and of every phase input, and each tie crosses the core. In the first draw the ph and phb legs of a path ran 0.4 um apart and the tracks 0.6 um apart. The schematic had budgeted 6 fF of route for each phase net and none for the phase inputs inside the core.

The phase drivers are far more sensitive to this load than the pulse sources of the core testbench. The conversion bench was rerun at tt and -40 C with parts of the extracted wire capacitance of commit 223e447 removed from the netlist (ngspice on the run folder of that bench).

| Wire capacitance kept in the extracted core | IF output (mV) | Port voltage (mV) | Gain (dB) |
|---|---|---|---|
| all | 7.20 | 3.23 | 6.97 |
| all but that of ph1 to ph6 and phb1 to phb6 | 10.14 | 3.08 | 10.36 |
| all but that of sw | 7.22 | 2.73 | 8.45 |
| none | 10.28 | 2.75 | 11.46 |
| schematic without wire loads | 9.95 | 2.74 | 11.22 |

The phase nets set the IF output. The wire on sw leaves the IF output alone and raises the port voltage through the match. The schematic estimated 25 fF on sw, and the layout has 80 fF.

## Fix

The phb leg moved away from the ph leg, the tracks went to a wider pitch, the joins of vdd and vss moved clear of the outer phb legs, and the half-cells moved to a 7 um pitch, which shortened every ph tie from 92 um to 72 um and the sw wiring from 96 fF to 80 fF. The ph wire load is now 18.7 to 20.0 fF and that of phb 10.4 to 12.8 fF. Shorter ties did little (ph1 went from 20.8 fF to 20.0 fF), so most of each figure does not scale with the tie length. In the core testbench at tt the extracted core gives -2.25 dB, -1.58 dB without the phase-net wire capacitance and -1.34 dB without any.

## Still open

About 3.4 dB of the macro's conversion gain at tt and -40 C is lost to the phase wiring of the drawn core. The same bench was run with the device widths scaled in copies of its netlist, as a guide to where the drive is short. None of these sizes is in the project.

| Scaled in the netlist copy | IF output (mV) | Gain (dB) |
|---|---|---|
| nothing | 7.20 | 6.97 |
| last buffers 1.5 times wider | 6.71 | 6.11 |
| phase drivers (MPQ, MNQ, MNP) 1.5 times wider | 8.74 | 8.86 |
| both | 8.91 | 8.95 |

A wider last buffer loads the phase inputs further and loses gain, so the phase drivers are the ones to resize for about 12 fF of core wire on each phase input, with the phase gap checked again. The match must also be retuned for the switch node as drawn. Neither was done here.

## Last buffers resized

The last buffers now have an 8 um pull-down (four fingers) and a 6 um pull-up, where they had 4 um and 8 um. The pull-down sets the switch's falling edge, which is the sampling instant, into about 20 fF of ph wire and the 16 um switch gate. The rising edge only opens the window, so the pull-up is cut to keep the load on the phase input down. The 1.5 times wider buffer of the table above grew both devices and loaded phb.

Each half of the pull-down is two fingers of 2 um that share one drain strip, with twice the gate bars of the former half. Fully strapped, the new buffers put 18.9 fF on ph1 and 13.7 fF on phb1 (commit 223e447: 20.0 fF and 12.5 fF). The buffers now keep Metal2 only on the middle of the drain and vdd strips and via1 only on the gate contacts that the phb join uses, which gives 17.2 fF on ph1 and 12.8 fF on phb1, and 172.4 fF over all ph and phb nets against 187.3 fF before (`signoff extract`, commit 6bc1d8e).

The core testbench on the extracted core of commit 6bc1d8e gives -2.38, -3.39 and -1.55 dB at tt, slow and fast (-2.25, -4.34 and -1.46 dB before). In the whole macro at slow and 85 C the conversion gain is 5.31 dB at f_LO 0.7 GHz, with the phase driver of commit 94f0197. The same run gave no IF tone at 0.8 GHz, which was not looked into here.

## Generator traps met

The kit's Magic generator draws an sg13_lv_nmos or sg13_lv_pmos with a guard ring and a gate contact at one end only with its pSD too close to the bare gate end (pSD.i, pSD.j in the KLayout deck). Two switch fingers with separate gate contacts get M1 pads 0.08 um apart (M1.b). Every device is therefore drawn with gate contacts at both ends, and the switch and the pull-down with their fingers joined (conn_gates 1).
