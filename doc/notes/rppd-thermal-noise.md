# Thermal noise of the kit's rppd

## Question

The noise estimate counts on the load resistors making thermal noise. The kit's rppd is an r3_cmc model loaded through OSDI, so it was checked in .noise before the estimate used it.

## Run

benches/blocks/rppd_noise.spice puts one load-sized rppd (w 2 µm, l 1.9 µm) in series with 1 MΩ to ground and compares the output noise density with 4kT times the two in parallel. The resistance comes from the operating point of the same deck. It was run with `tclsh scripts/blocksim.tcl CORNER benches/blocks/rppd_noise.spice tk=KELVIN` on the deck of commit 1d774a2 (ngspice .noise with .options sparse, and the log reports SPARSE 1.3, so KLU was not used).

| Corner | tk (K) | rppd (Ω) | Output noise at 1 MHz (V²/Hz) | 4kTR (V²/Hz) | Ratio at 1 MHz | Ratio at 100 MHz |
|---|---|---|---|---|---|---|
| tt | 300.15 | 280.53 | 4.6488e-18 | 4.6487e-18 | 1.000002 | 1.000001 |
| slow | 233.15 | 304.72 | 3.9223e-18 | 3.9223e-18 | 1.000002 | 1.000001 |
| fast | 358.15 | 256.52 | 5.0725e-18 | 5.0725e-18 | 1.000002 | 1.000001 |

## Result

rppd makes thermal noise of 4kTR at the corner temperature. The noise estimate can take the load's noise from .noise as it stands.
