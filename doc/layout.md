# Core layout

The core (hf_core) is the one drawn block of the macro. It contains the six switches, the six path capacitors and the six NOR last stages that make the phases, and it is drawn by layout/hf_core.tcl, a short Magic script that places the kit's generated devices and joins them with straight wires. The match, the edge drivers and the steering latches stay outside the core, and every other block is simulated from its schematic.

You build the layout with `make layout`, which writes build/layout/hf_core.gds and prints the length of every phase tie and every e route, and the picture below with `make layout-png`. The core measures 60.4 um by 160.3 um (9683 um2).

![Layout of hf_core](hf_core_layout.png)

The picture was made by `make layout-png` from the layout of commit f59d1e7. It shows the diffusion, poly, n-well, Metal1 to Metal5, MIM and TopMetal1 layers.

## Placement

Every device of the core is split into two halves of equal size, and the two halves of each device lie point-symmetrically about the centre of the core. A half-cell holds one half of every device of its path, from the centre outwards:

| Device | Half | Role |
|---|---|---|
| MSn | sg13_lv_nmos, two fingers of 4 um | switch |
| MNEn | sg13_lv_nmos, two fingers of 4 um | fall NMOS on e, the sampling edge |
| MNSn | sg13_lv_nmos, one finger of 1 um | hold NMOS on the steering net |
| MPSn | sg13_lv_pmos, two fingers of 4 um | steering PMOS, drain on ph |
| MPEn | sg13_lv_pmos, two fingers of 4 um | edge PMOS, source on vdd |

Each NMOS has its own guard ring, 0.4 um from the next, and the two PMOS share one ring and n-well. Each half has its own series node (x) between its two PMOS. The six half-cells above the centre stand 7 um apart and hold paths 1, 4, 2, 5, 3 and 6 from left to right. The three on the right are mirror images of the three on the left and stand 0.6 um further in and 0.6 um higher, so that the legs of the two rows interleave in the central band. Each half-cell below the centre is the image of its twin through the centre, turned by 180 degrees. A linear gradient of threshold or oxide thickness across the core therefore moves the two halves of a device in opposite directions, so every path, and paths n and n+3 alike, keep their average.

Every half-cell is lowered by as much as it stands off the centre line, so its distance from the centre line plus its height above the centre is the same for all twelve. A tie that runs monotonically from a half-cell through the central band to its twin then has a length that does not depend on the path.

The 24 unit capacitors are cap_cmim of 8.16 um by 8.16 um (about 0.1 pF each), as the schematic holds. They form two blocks of two rows and six columns, one above and one below the transistors. Each column holds the two units of the path whose half sits beneath it, so the columns read 1, 4, 2, 5, 3, 6 above the centre and 6, 3, 5, 2, 4, 1 below it. Every path has its centroid at the centre of the core, and path n stands next to path n+3 in both blocks. The bottom plates of each block are one Metal5 plane at vss.

## Routing

| Net | Route |
|---|---|
| sw | Each switch half has its own Metal2 strap from its drain to a Metal2 hub across the centre, where the port is labelled. |
| ph1 to ph6 | In a half-cell, a Metal3 riser joins the switch gate bar to the drains of the fall NMOS, the hold NMOS and the steering PMOS. The two halves of a path are joined by a tie of two Metal3 legs and one Metal4 track in the central band, 67.2 um long for every phase. |
| e1 to e3 | In a half-cell, a Metal3 line on the outer side joins the gate of the fall NMOS to that of the edge PMOS, 18.6 um further up. The four half-cells of a pair meet one Metal4 track, and the port is labelled where the four routes have equal length. |
| s1 to s3, sb1 to sb3 | In a half-cell, a Metal3 line at the outer edge joins the gates of the hold NMOS and the steering PMOS. The halves are joined like ph, and the port is labelled at the centre of the track. sb_p serves phase p and s_p serves phase p+3. |
| x, one per half | Metal2 from the outer strips of the steering PMOS to the middle strip of the edge PMOS, inside the half-cell. |
| bb1 to bb6 | The switch sources rise on Metal4 and fan out to the 10 um pitch of the capacitor columns, then a via stack reaches TopMetal1, which joins the two units of the column. The halves are joined by a tie on a Metal4 track, where the port is labelled. |
| vdd | A Metal3 rail above each row of half-cells, which every edge PMOS and its ring reach on Metal3. The two rails are joined at both sides of the core, and the port is labelled on the upper rail. |
| vss | The Metal5 plane of each capacitor block, which every NMOS ring and pull-down source reaches on a Metal2 riser. The planes are joined at both sides of the core. |

The central band holds 21 tracks, 1.2 um apart, and its legs and tracks are 0.2 um wide. Every ph and e track lies between two quiet tracks (steering or baseband). The ph legs of paths 1 and 6, and of paths 3 and 4, run side by side in one column over the distance between their tracks. These phases follow each other, and their coupling would slow the sampling edge, so their tracks are two apart. The rest of the order was chosen by extracting some 330 candidate orders, so that the two phases of each pair see the same load on their falling edge within 0.1 fF (table below).

### The e routes

Each e_k drives the fall NMOS and the edge PMOS of both phases of its pair, in four half-cells. A difference between these routes would be a skew between phase k and phase k+3 that no simulation shows, because the extraction holds no wire resistance. Every route from an e port runs along the Metal4 track, through Via3 and up a Metal3 leg to the lead of the fall NMOS gate, then through the same Via2, Metal2 lead and Via1 to the gate bar. Every route is 39.45 um long from the port to that lead, and in every half-cell the edge PMOS gate sits 18.6 um further up the same line.

The equal length follows from the placement. For a pair whose upper halves stand left of the centre, the route to a half and the route to its twin are equal from the point on the track at x = y = level, and for a pair on the right from the point at x = -level, y = level. Pair 2 straddles the centre, so its track lies on the centre line and its port at the centre. The half-cells of both phases of a pair stand on the same diagonal, so the routes to phase k and phase k+3 are equal from that point as well.

| Port | Position (x, y) | Metal4 per route | Metal3 per route |
|---|---|---|---|
| e1 | (2.4, 2.4) um | 10.9 to 22.7 um | 16.75 to 28.55 um |
| e2 | (0, 0) | 5.7 to 6.3 um | 33.15 to 33.75 um |
| e3 | (-4.8, 4.8) um | 7.9 to 24.5 um | 14.95 to 31.55 um |

The share of Metal4 differs from route to route. Metal3 and Metal4 have the same thickness (0.49 um) and sheet resistance (88 mohm per square) in this kit, and legs and tracks have the same width, so every route has the same resistance of about 17 ohm. An edge driver must reach e_k at its port, from above, for the routes to stay equal.

## Checks and figures

`signoff run signoff/hf_core.toml` checks the core alone. It runs the kit's KLayout DRC deck, matches the extracted layout against the schematic with netgen, and simulates the core_conversion testbench (benches/core_conversion.spice) on the extracted netlist at the three locked corners. The testbench drives e1 to e3 through 100 ohm, each low in the windows of phase p and phase p+3 for one sixth of the LO period less a 20 ps gap. It drives s1 to s3 high, and sb1 to sb3 low, through 100 ohm for half an LO period around the window of phase p. Every edge takes 20 ps. It puts an RF tone at 15 f_LO + IF (f_LO 0.7 GHz) from 50 ohm onto sw, loads each path with 0.2 pF for the transconductor input, and reports the bb1 - bb4 tone at the IF over the RF amplitude at sw.

On commit f59d1e7 the run ends SIGNOFF PASS: KLayout DRC clean, netgen LVS matched (78 devices and 18 ports), 9683.3 um2, and the planted fault caught.

| Figure (dB), limit at least -6 | tt | slow | fast |
|---|---|---|---|
| core_conversion.gain_db, extracted core | -2.66 | -3.09 | -1.91 |
| the same testbench, schematic | -2.23 | -3.01 | -1.47 |

The schematic row is the same testbench run with `signoff sim signoff/hf_core.toml core_conversion --schematic` at each corner, on the schematic of the same commit. The layout loses 0.4 dB at tt and fast and 0.1 dB at slow. The limit follows from an ideal sampler of 30 to 50 ohm into 0.54 to 0.66 pF that holds for five sixths of the LO period, which gives +1.1 to -3.2 dB over the corners, with 3 dB more for the finite falling edge and the wiring.

The extracted wire capacitance of commit f59d1e7 is listed below (`signoff extract signoff/hf_core.toml hf_core`, Magic, capacitance only, typical).

| Nets | Wire capacitance (fF) |
|---|---|
| ph1, ph2, ph3, ph4, ph5, ph6 | 20.1, 18.9, 20.1, 20.0, 18.7, 19.9 |
| e1, e2, e3 | 30.8, 33.5, 32.3 |
| s1, s2, s3 | 14.8, 15.4, 15.5 |
| sb1, sb2, sb3 | 14.7, 14.9, 15.1 |
| x, each of the twelve | 5.5 to 5.6 |
| bb1, bb2, bb3, bb4, bb5, bb6 | 30.5, 30.8, 31.5, 32.4, 30.6, 31.1 |
| sw | 73.2 |
| vdd | 97.3 |
| all nets (hf_core.wiring_fF) | 484.4 |

Each figure is the sum of the net's capacitance to ground and its coupling to other nets, and the metal of the generated devices (drain strips, gate bars) counts in it. Of the 20.1 fF on ph1, for example, 7.2 fF is to vss, 3.8 fF to the two series nodes of the path, 1.8 fF to sw and 1.1 fF to e1. The former core, with one inverter per phase, put 15.9 to 17.3 fF on each phase (commit 6bc1d8e). The NOR hangs three drains on ph where the inverter had two, and each e serves four half-cells.

The load on a falling edge is the phase's own figure with its coupling to the next phase (which rises after the gap) and to its own e (which rises) counted once more. The two phases of each pair match within 0.1 fF:

| Phase | Wire capacitance | To the next phase | To its e | Load on the falling edge |
|---|---|---|---|---|
| ph1, ph4 | 20.12, 20.05 | 0.03, 0.03 | 1.07, 1.13 | 21.22, 21.20 |
| ph2, ph5 | 18.85, 18.66 | 0.03, 0.03 | 1.05, 1.14 | 19.93, 19.83 |
| ph3, ph6 | 20.10, 19.88 | 0.30, 0.46 | 1.01, 1.05 | 21.42, 21.39 |

The planted fault tests/faults/core_strap_short.patch stops the TopMetal1 strap at the first capacitor row, so 12 of the 24 units float. LVS must fail with it, and the fault check of the same run confirms that it does. The fault tests/faults/core_buffer_half.patch draws one fall NMOS half of path 1 at 4 um (two fingers of 2 um) in the schematic and in the layout, on the bottom edge of a full half so that every join holds. The macro's configuration judges it on harmonic_rejection_14. With it applied to commit f59d1e7, the core is DRC clean and LVS matched (`signoff run signoff/hf_core.toml --only drc,lvs`).

## Use in the macro

The layout key of hf_core in signoff/hamlet_fold.toml makes every bench of the macro simulate the extracted core (capacitance only) in place of the schematic, and hf_core.sch carries no estimated wire loads. The route from the core to the match is not drawn, so its capacitance is in no simulation. The core itself puts 73 fF on sw. The benches of the macro were not run on this layout when it was drawn. The note "Phase wiring of the drawn core" keeps the history of the former core's phase wiring.
