# Sign-off results

The macro is signed off by `signoff run` on two configurations. signoff/hamlet_fold.toml holds every row of the specification and the project's own rows, and signoff/hf_core.toml holds the drawn core alone. In the macro's configuration every bench simulates the extracted core (capacitance only) with every other block from its schematic, so signoff labels the figures "schematic" because most leaf cells have no layout. The model rows come from the real-number model (doc/model.md) with parameters from block runs of that same view, and the sequencer rows from the RTL in Icarus and the kit's stock flow.

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, high R and C) and fast (ff, 1.32 V, 85 C, low R and C). The README's results table and the conversion table below come from the CI run on a clean clone of commit a890fc2 (2475 s, exit 0; hamlet_fold SIGNOFF OPEN with supply_ripple and model_agreement pending, hf_core SIGNOFF PASS). The CI run on a clean clone of commit 38d65bc, which adds the planted fault on the one-token rows and otherwise changes only documents, gave the same figures for every row (2334 s, exit 0, the same verdicts), and the drawn core and the faults below come from it. That run has the shared sampling edges, in which a divide-by-3 ring and one edge driver time both phases of a pair and the core's NOR last stage is the only device of a phase's own on its sampling edge, and the ring gate whose first stage is self-biased and whose driver pulls down with 36u. The other sections name their runs; those that name commit 8187e5f come from the CI run on a clean clone of that commit, with the ring gate's 24u pull-down.

## Drawn core and planted faults

The drawn core alone (`signoff run signoff/hf_core.toml`, the same CI run) ends SIGNOFF PASS. KLayout's DRC is clean, netgen's LVS matches, and its own row core_conversion (passive conversion of the extracted core from phase sources, at least -6 dB) reads -2.66, -3.09, -1.91 dB at tt, slow and fast. doc/layout.md describes the core.

| Fault | Caught by |
|---|---|
| one prescaler stage without its power-down reset | powerdown_current |
| a shortened capacitor strap in the layout script | LVS of the drawn core |
| bias_en decoded from armed alone | sequencer_bench |
| the ring gate's driver pull-down (24u) and bias resistor (2.6 kohm) from before the ripple fix | ripple_one_token: 59 periods without one token at slow, 0 at tt and fast |
| one fall NMOS half of path 1's last stage at half width | judged with --release only, see below |

The last fault runs only with `signoff run --release`. signoff gives each fault of the macro's configuration two cores, and the fault's 36 mismatch runs would add about 54 minutes to CI. On a copy of commit 2315ec0 with the patch applied, `signoff sim signoff/hamlet_fold.toml model_mismatch --samples 12` gave 26.4 to 29.8 dB at tt, with path 1's pair contrast at -1.3 to -1.9 ps, and 24.5 to 29.7 dB at slow, with -2.2 to -3.1 ps. The row therefore catches the fault at slow, in one sample and by 0.5 dB. Fast was not run with it.

## Conversion gain per corner

The gain per corner at f_LO 0.7 GHz (finding R7 of the design review) comes from the conversion runs of the same CI run. The port voltage is the voltage across the matched 50 ohm port.

| Corner, temperature | Port voltage | IF output | Gain | Active power |
|---|---|---|---|---|
| tt, -40 C | 3.13 mV | 10.48 mV | 10.50 dB | 13.79 mW |
| tt, 27 C | 3.16 mV | 8.77 mV | 8.86 dB | 13.74 mW |
| tt, 85 C | 3.21 mV | 7.35 mV | 7.20 dB | 13.77 mW |
| slow, -40 C | 3.57 mV | 8.27 mV | 7.31 dB | 9.85 mW |
| slow, 85 C | 3.64 mV | 6.14 mV | 4.54 dB | 9.85 mW |
| fast, -40 C | 3.31 mV | 11.19 mV | 10.59 dB | 17.71 mW |
| fast, 85 C | 3.30 mV | 7.74 mV | 7.41 dB | 17.89 mW |

The row active_power judges tt only. The fast corner draws 17.9 mW, because the ring gate and the edge drivers switch their whole gate capacitance at 1.32 V.

Block runs of the signal path with bench phase sources split the gain into its passive part, from the port voltage to the IF sum of the three path differences, and the transconductors' part, from that sum to the output. The testbench is benches/blocks/signal_path.spice, with ideal phases of T_LO/6 less 35 ps and 15 ps edges, so it has no clock path. The runs were made on 2026-12-20 on the circuit of commit 3b41a44, before the core was drawn and its last buffers resized, and were read with the project's single-bin DFT over the last IF period. The transconductors and the load have not changed since.

| Corner, temperature | Passive part | Transconductors | Total with bench phases |
|---|---|---|---|
| tt, 27 C | 9.66 dB | 1.045 (0.39 dB) | 10.05 dB |
| slow, -40 C | 8.60 dB | 1.253 (1.96 dB) | 10.56 dB |
| slow, 85 C | 7.26 dB | 0.994 (-0.05 dB) | 7.21 dB |
| fast, 85 C | 9.65 dB | 0.869 (-1.22 dB) | 8.43 dB |
| fast, -40 C | 10.48 dB | 1.112 (0.92 dB) | 11.40 dB |

On the shared sampling edges the slow corner at 85 C has the narrowest margin of the row (1.54 dB in the CI run of commit a890fc2, against 0.77 dB on the earlier clock path), and the plan's design target of 4.5 dB at every corner is met there with 4.54 dB in the CI run of commit a890fc2.

## Band at every corner

CI judges the band at tt only (band_gain), where the CI run of commit a890fc2 gives 9.72, 8.86 and 7.40 dB at f_LO 0.6, 0.7 and 0.8 GHz. `make band-corners` ran the conversion bench on the drawn core at each corner and f_LO 0.6 to 0.8 GHz, in runs started on commits ed9fabe and 230ec69, and wrote doc/data/band.csv, which the datasheet plots. Those runs had the earlier clock path and have not been repeated on the shared sampling edges.

| Corner | 0.6 GHz | 0.65 GHz | 0.7 GHz | 0.75 GHz | 0.8 GHz |
|---|---|---|---|---|---|
| slow | 10.22 dB | 8.17 dB | 6.38 dB | 5.05 dB | no figure |
| fast | 7.43 dB | 7.35 dB | 7.21 dB | 6.98 dB | 6.67 dB |

At slow and 0.8 GHz the ring does not divide (clk 4.8 GHz), and the measurement refuses the output.

## Tone check

The conversion and wake-up figures are the IF bin of a single-bin DFT over one IF period, which holds 20 LO periods. A single bin of an output that is no tone still reads as a plausible amplitude, so scripts/measure.tcl refuses the figure, with a message that names the bins, unless the bins at 2 IF and 3 IF and the drift across the window are each at least 20 dB below the IF bin. The drift is the change across the window of the straight line in a least-squares fit of a constant, a line and the first three IF harmonics to the means of the window's 20 LO periods. The fit takes those means because the LO feedthrough, a sine at a high harmonic of the window, would otherwise leak into the fitted slope. A linear drift 20 dB below the tone moves the IF bin by at most 0.27 dB.

| Run (2026-12-20, tt) | IF bin | 2 IF | 3 IF | Drift | Figure |
|---|---|---|---|---|---|
| conversion, f_LO 0.7 GHz, window 12 ns after release | 6.46 mV | -38.0 dB | -41.2 dB | -20.5 dB | 6.99 dB, passed |
| conversion, f_LO 0.7 GHz, window 20 ns after release | 6.48 mV | -64.0 dB | -61.2 dB | -44.8 dB | 7.02 dB, passed |
| conversion, f_LO 0.6 GHz, window 12 ns after release | 8.43 mV | -42.8 dB | -44.3 dB | -25.3 dB | 9.80 dB, passed |
| conversion, f_LO 0.8 GHz, window 12 ns after release | 3.86 mV | -4.2 dB | -7.8 dB | +11.6 dB | refused |
| wakeup, window ending 100 ns after release | 6.48 mV | -76.9 dB | -62.4 dB | -71.7 dB | 0.0087 dB, passed |

The 12 ns rows and the wake-up row come from `signoff sim` of their benches, and the 20 ns row from the conversion deck through `make block`. The wake-up bench's settled run, which is now the conversion deck itself, gave the same levels as that row. The 12 ns window opened on the tail of the output's start-up step, so the bench now waits 20 ns (note "Conversion window opened before the output had settled"). With the earlier clock path the ring did not divide by 6 at tt and 0.8 GHz, and the figure of -0.07 dB that the sign-off run of 2026-12-19 counted there was that of no tone.

## Other figures

The other results have documents of their own:

| Subject | Document | What it holds |
|---|---|---|
| Mismatch | doc/mismatch.md, section "On the committed circuit" | falling-edge sigma per corner and each clock stage's share, pooled over the 12 samples |
| Model | doc/model.md | known answers, model_agreement per corner, harmonics, rejection over the band, compression, the noise estimate |
| Sequencer | doc/sequencer.md | the Icarus testbench, the reset test, the stock flow's violations and slack |
| Clock path | doc/clock-path.md | the ring's frequency range at every corner and the release runs |
| Input match | doc/input-match.md | S11 at the three band points |
| Simulation cost | doc/cpu.md | CPU per timepoint, per bench and the wall time of every CI run |

Under the mismatch of the CI run of commit 8187e5f, the pair contrast of the falling edges, which alone reaches the image at 14 f_LO + IF, has a sigma of 0.15, 0.25 and 0.12 ps at tt, slow and fast, inside the 0.85 ps budget of finding R2; doc/mismatch.md gives each stage's share. In the CI run of commit a890fc2 harmonic_rejection_14 holds in all 36 samples (40.9 to 56.4 dB at tt, 35.9 to 54.9 dB at slow, 42.7 to 61.3 dB at fast); its pair contrast was not pooled again. Before the ring gate's first stage was self-biased, two slow samples gave no figure and one gave 21.3 dB (note "Ring clock duty under mismatch at the slow corner").
