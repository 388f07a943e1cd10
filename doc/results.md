# Sign-off results

The macro is signed off by `signoff run` on two configurations. signoff/hamlet_fold.toml holds every row of the specification and the project's own rows, and signoff/hf_core.toml holds the drawn core alone. In the macro's configuration every bench simulates the extracted core (capacitance only) with every other block from its schematic, so signoff labels the figures "schematic" because most leaf cells have no layout. The model rows come from the real-number model (doc/model.md) with parameters from block runs of that same view, and the sequencer rows from the RTL in Icarus and the kit's stock flow.

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, high R and C) and fast (ff, 1.32 V, 85 C, low R and C). The README's results table and the figures below come from the CI run on a clean clone of commit b001527, unless a section names another run. The transistor figures of that run are the same to the last digit as those of the CI runs of commits cb47057 and 43d9f94, because the circuit did not change between cb47057 and b001527. That circuit timed each phase through its own ring flip-flop, three-stage phase driver and last buffer, before the shared sampling edges.

## Drawn core and planted faults

The drawn core alone (`signoff run signoff/hf_core.toml`, the same CI run) ends SIGNOFF PASS. KLayout's DRC is clean, netgen's LVS matches, the core takes 8685.5 um2, and its own row core_conversion (passive conversion of the extracted core from phase sources, at least -6 dB) reads -2.38, -3.39 and -1.55 dB at tt, slow and fast. doc/layout.md describes the core.

Three of the four planted faults were caught in the same run:

| Fault | Caught by |
|---|---|
| one prescaler stage without its power-down reset | powerdown_current |
| a shortened capacitor strap in the layout script | LVS of the drawn core |
| bias_en decoded from armed alone | sequencer_bench |
| path 1's last buffer at half width | nothing, see below |

The last fault moves path 1's falling edge 6.6 to 12.2 ps late at tt and pushes 8 samples at tt and 11 at fast below 25 dB, against 7 and 3 without it. harmonic_rejection_14 fails without the fault too, so signoff counts it as catching nothing, and it stands in the pending list.

## Conversion gain per corner

The gain per corner at f_LO 0.7 GHz (finding R7 of the design review) comes from the conversion runs of the same CI run. The port voltage is the voltage across the matched 50 ohm port.

| Corner, temperature | Port voltage | IF output | Gain | Active power |
|---|---|---|---|---|
| tt, -40 C | 3.18 mV | 10.22 mV | 10.15 dB | 10.22 mW |
| tt, 27 C | 3.21 mV | 8.53 mV | 8.49 dB | 10.19 mW |
| tt, 85 C | 3.25 mV | 7.13 mV | 6.83 dB | 10.20 mW |
| slow, -40 C | 3.68 mV | 7.66 mV | 6.38 dB | 7.47 mW |
| slow, 85 C | 3.70 mV | 5.70 mV | 3.77 dB | 7.45 mW |
| fast, -40 C | 3.33 mV | 11.04 mV | 10.40 dB | 12.91 mW |
| fast, 85 C | 3.32 mV | 7.62 mV | 7.21 dB | 13.04 mW |

Block runs of the signal path with bench phase sources split the gain into its passive part, from the port voltage to the IF sum of the three path differences, and the transconductors' part, from that sum to the output. The testbench is benches/blocks/signal_path.spice, with ideal phases of T_LO/6 less 35 ps and 15 ps edges, so it has no clock path. The runs were made on 2026-12-20 on the circuit of commit 3b41a44, before the core was drawn and its last buffers resized, and were read with the project's single-bin DFT over the last IF period. The transconductors and the load have not changed since.

| Corner, temperature | Passive part | Transconductors | Total with bench phases |
|---|---|---|---|
| tt, 27 C | 9.66 dB | 1.045 (0.39 dB) | 10.05 dB |
| slow, -40 C | 8.60 dB | 1.253 (1.96 dB) | 10.56 dB |
| slow, 85 C | 7.26 dB | 0.994 (-0.05 dB) | 7.21 dB |
| fast, 85 C | 9.65 dB | 0.869 (-1.22 dB) | 8.43 dB |
| fast, -40 C | 10.48 dB | 1.112 (0.92 dB) | 11.40 dB |

The slow corner at 85 C has the narrowest margin of the row (0.77 dB). The sampling edge sets it there, because the switch's falling edge follows the rise of phb, and the drawn core puts about 17 fF of wire on each phase and 12 fF on each phase input. The phase driver of that circuit had a 16u PMOS for that edge behind two inverters, and the last buffer's pull-down was 8u (note "Conversion gain at the slow corner: the sampling edge, not the gap", and doc/attempts/conversion-gain-slow-hot.md). The plan's design target of 4.5 dB at every corner is not reached there.

## Band at every corner

CI judges the band at tt only (band_gain). `make band-corners` ran the conversion bench on the drawn core at each corner and f_LO 0.6 to 0.8 GHz, in runs started on commits ed9fabe and 230ec69 (the same circuit), and wrote doc/data/band.csv. The datasheet plots it.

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

Under the mismatch of the CI run above, the model puts the image at 14 f_LO + IF 19.6 to 23.6 dB below the wanted tone in the first three samples at tt. The falling-edge budget of finding R2 (0.85 ps) is missed at every corner, and the phase driver's three stages take most of it, because the kit draws a 2 nm length offset for every instance whatever its width. The miss stands in the pending list with harmonic_rejection_14, the row that judges it.
