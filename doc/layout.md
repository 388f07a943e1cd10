# Core layout

The core (hf_core) is the one drawn block of the macro. It contains the six switches, the six path capacitors and the six last phase buffers, and it is drawn by layout/hf_core.tcl, a short Magic script that places the kit's generated devices and joins them with straight wires. The match stays outside the core as lumped parts, and every other block is simulated from its schematic.

You build the layout with `make layout`, which writes build/layout/hf_core.gds, and the picture below with `make layout-png`. The core measures 60.4 um by 143.8 um (8686 um2).

![Layout of hf_core](hf_core_layout.png)

The picture was made by `make layout-png` from the layout of commit 6bc1d8e. It shows the diffusion, poly, n-well, Metal1 to Metal5, MIM and TopMetal1 layers.

## Placement

Every switch and every last buffer is split into two halves of equal size, and the two halves of each device lie point-symmetrically about the centre of the core. A half-cell holds one switch half (sg13_lv_nmos, two fingers of 4 um) next to the centre, and one buffer half (pull-down of two fingers of 2 um, pull-up of one finger of 3 um) outside it. Each device has its own guard ring. The buffers carry Metal2 only on the middle of the strips that carry ph or vdd, and via1 only on the gate contacts that the phb join uses, because every strip and pad of these devices loads ph or phb. The six half-cells above the centre stand 7 um apart and hold paths 1, 4, 2, 5, 3 and 6 from left to right, and each half-cell below is the image of its twin through the centre, turned by 180 degrees. A linear gradient of threshold or oxide thickness across the core therefore moves the two halves of a path in opposite directions, so every path, and paths n and n+3 alike, keep their average.

The 24 unit capacitors are cap_cmim of 8.16 um by 8.16 um (about 0.1 pF each), as the schematic holds. They form two blocks of two rows and six columns, one above and one below the transistors. Each column holds the two units of the path whose half sits beneath it, so the columns read 1, 4, 2, 5, 3, 6 above the centre and 6, 3, 5, 2, 4, 1 below it. Every path has its centroid at the centre of the core, and path n stands next to path n+3 in both blocks. The bottom plates of each block are one Metal5 plane at vss.

## Routing

| Net | Route |
|---|---|
| sw | Each switch half has its own Metal2 strap from its drain to a Metal2 hub across the centre, where the port is labelled. |
| ph1 to ph6 | In a half-cell, the buffer output reaches the switch gate bar on Metal3. The two halves of a path are joined by a tie of two Metal3 legs and one Metal4 track in the central band. |
| phb1 to phb6 | The buffer gates of each half join on Metal2. The halves are joined like ph, and the port is labelled on the Metal4 track at the centre line. |
| bb1 to bb6 | The switch sources rise on Metal4 and fan out to the 10 um pitch of the capacitor columns, then a via stack reaches TopMetal1, which joins the two units of the column. The halves are joined by Metal3 legs and a Metal5 track, where the port is labelled. |
| vdd | A Metal3 rail above each row of half-cells. The two rails are joined at both sides of the core, where the port is labelled. |
| vss | The Metal5 plane of each capacitor block, which also ties the NMOS guard rings. The planes are joined at both sides of the core. |

The falling edge of each phase is its sampling instant, so the phase routes are matched. Every half-cell routes its buffer output to its switch gates along the same drawn path, and every ph tie is a Metal3 leg, a Metal4 track and a Metal3 leg of the same total length (72.2 um). The half-cells step towards the centre by as much as their ph leg lies off the centre line, which keeps the length equal. The tracks are 1.2 um apart. The phb ties differ by 4.8 um between the left and the right half of the core.

## Checks and figures

`signoff run signoff/hf_core.toml` checks the core alone. It runs the kit's KLayout DRC deck, matches the extracted layout against the schematic with netgen, and simulates the core_conversion testbench (benches/core_conversion.spice) on the extracted netlist at the three locked corners. The testbench drives phb1 to phb6 from six pulse sources with 20 ps edges through 100 ohm, puts an RF tone at 15 f_LO + IF (f_LO 0.7 GHz) from 50 ohm onto sw, loads each path with 0.2 pF for the transconductor input, and reports the bb1 - bb4 tone at the IF over the RF amplitude at sw.

| Figure (dB), limit at least -6 | tt | slow | fast |
|---|---|---|---|
| core_conversion.gain_db, extracted core | -2.38 | -3.39 | -1.55 |
| the same testbench, schematic without wire loads | -1.74 | -3.29 | -0.99 |
| extracted core with the former buffers (commit 223e447) | -2.25 | -4.34 | -1.46 |
| schematic with the former buffers (commit 223e447) | -1.25 | -2.91 | -0.66 |

The extracted figures come from `signoff run signoff/hf_core.toml` (SIGNOFF PASS, DRC clean, 42 devices and 15 ports matched, planted fault caught) on commit 6bc1d8e, where each last buffer has an 8 um pull-down and a 6 um pull-up. The limit follows from an ideal sampler of 30 to 50 ohm into 0.54 to 0.66 pF that holds for five sixths of the LO period, which gives +1.1 to -3.2 dB over the corners, with 3 dB more for the finite falling edge and the wiring.

The schematic rows are the same testbench run with `signoff sim signoff/hf_core.toml core_conversion --schematic` at each corner on the same commit. The layout now loses 0.6 dB against the schematic at tt and fast and 0.1 dB at slow. Note that the testbench drives phb from ideal sources, so it shows the weaker pull-up (a later rising edge) but not the lighter load on the phase drivers, and the new buffers lose 0.1 dB on the extracted core at tt and fast while they gain 0.95 dB at slow.

The extracted wire capacitance is listed below (Magic, capacitance only, typical), from `signoff extract signoff/hf_core.toml hf_core`.

| Nets | Commit 6bc1d8e (fF) | Commit 223e447 (fF) |
|---|---|---|
| ph1, ph2, ph3, ph4, ph5, ph6 | 17.2, 15.9, 16.6, 16.7, 16.0, 17.3 | 20.0, 18.7, 19.4, 19.5, 18.8, 20.0 |
| phb1, phb2, phb3, phb4, phb5, phb6 | 12.8, 10.7, 13.0, 11.7, 12.0, 12.3 | 12.5, 10.4, 12.8, 11.5, 11.8, 12.0 |
| sum of ph and phb | 172.4 | 187.3 |
| bb1, bb2, bb3, bb4, bb5, bb6 | 31.3, 29.3, 30.7, 30.7, 29.1, 31.2 | 31.3, 29.3, 30.7, 30.7, 29.1, 31.2 |
| sw | 79.7 | 79.6 |
| all nets (hf_core.wiring_fF) | 346.8 | 362.2 |

Each figure is the sum of the net's capacitance to ground and its coupling to other nets. Of the 17.2 fF on ph1, for example, 5.6 fF is to vss, 4.0 fF to phb1, 2.4 fF to vdd, 1.8 fF to sw and 3.1 fF to baseband nets. The metal of the generated devices (drain and source strips, gate bars) counts in these figures, while the schematic budgeted 6 fF of route for each phase net. With full strapping the new buffers gave 18.9 fF on ph1 and 13.7 fF on phb1, because the two pull-down fingers share their drain strip and double the gate bars. The trimmed Metal2 and via1 of the buffers took that back to the figures above.

The planted fault tests/faults/core_strap_short.patch stops the TopMetal1 strap at the first capacitor row, so 12 of the 24 units float. LVS must fail with it, and the fault check of the same run confirms that it does.

## Use in the macro

The layout key of hf_core in signoff/hamlet_fold.toml makes every bench of the macro simulate the extracted core (capacitance only) in place of the schematic, and hf_core.sch no longer carries estimated wire loads. The route from the core to the match is not drawn, and the 25 fF that the schematic had estimated on the switch node went with the other wire loads, so that route's capacitance is in no simulation; the core itself puts 80 fF on sw.

| Conversion gain, f_LO 0.7 GHz | tt, -40 C | tt, 85 C | slow, -40 C | slow, 85 C | fast, -40 C | fast, 85 C |
|---|---|---|---|---|---|---|
| schematic with its estimated wire loads, 4u/8u last buffers, former phase driver (commit 3b41a44) | 10.54 dB | 6.85 dB | 3.82 dB | 1.65 dB | 11.06 dB | 7.82 dB |
| first drawn core, 4u/8u last buffers, 8u phase driver PMOS (commit 94f0197, slow only) | | | 2.85 dB | -0.21 dB | | |
| committed circuit, drawn core (CI run of commit cb47057) | 10.15 dB | 6.83 dB | 6.38 dB | 3.77 dB | 10.40 dB | 7.21 dB |

The drawn phase wiring first cost most of the gain at slow, and the last buffers (8u pull-down, 6u pull-up) and the three-stage phase driver were sized for it (note "Phase wiring of the drawn core" and doc/attempts/conversion-gain-slow-hot.md). The input match was not retuned: from the port voltage's phasor at the RF frequency, S11 at tt is -20.6 dB on the first drawn core.
