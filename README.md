# hamlet-fold

hamlet-fold is a hard receiver macro in IHP SG13G2 at 1.2 V. It is a mixer-first front end that converts 9 to 12 GHz straight to baseband on the 15th harmonic of a 0.6 to 0.8 GHz six-phase clock. Six NMOS switches sample the matched RF node onto six MIM capacitors, one phase each. Three PMOS-input transconductors subtract path n+3 from path n, so only harmonics at odd multiples of three survive, and the 15th does the conversion. The technique follows "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency" (IIT Madras, 2019), sections 3.2 and 4.

```
 rf_in ─[tapped coil]─[L-match]─ sw ─┬─ S1 ─ bb1 ─ C1       bb1 ─(+)gm_a(−)─ bb4 ─┐
 (50 Ω)                              ├─ S2 ─ bb2 ─ C2       bb3 ─(+)gm_b(−)─ bb6 ─┼─ load (two poles) ─ out_p, out_n
                                     ├─ ...                 bb5 ─(+)gm_c(−)─ bb2 ─┘
                                     └─ S6 ─ bb6 ─ C6
 lo_in ─ C ─ squarer ─ clk (6 f_LO) ─┬─ gate ─ clk_ring ─ one-hot TSPC ring ÷6 ─ phase drivers ─ last buffers ─ ph1..ph6
 (50 Ω)     (gated by pd)            ├─ synchroniser ─ rel, run (ring release)
                                     └─ gate ─ TSPC prescaler ÷8 ─ seq_clk ─ sequencer ─ bias_en, cnt_rst_n, ready
 ibias ─ bias mirror (power-down switches) ─ three tail currents
 vdd ─ RC filter ─ vdd_clk (phase drivers and last buffers)
```

## Results

The core (hf_core: switches, path capacitors, last phase buffers) is drawn, and every bench of the macro simulates its extracted netlist (capacitance only); every other block is simulated from its schematic. The model rows come from the real-number model (doc/model.md) with parameters from block runs of that same view, and the sequencer rows from the RTL in Icarus and the stock flow. Every figure below comes from one run, the CI run on a clean clone of commit b001527, which ran `signoff run` on both configurations. The transistor figures are the same to the last digit as those of the CI runs of commits cb47057 and 43d9f94, because the circuit has not changed since cb47057. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, high R and C) and fast (ff, 1.32 V, 85 C, low R and C). signoff labels these figures "schematic" because most leaf cells have no layout. The pending list says why each open item stands.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| band_gain, f_LO 0.6 / 0.7 / 0.8 GHz | at least 3 dB | 9.51 / 8.49 / 7.03 dB | | | yes |
| conversion_gain, -40 C / 85 C | at least 3 dB | 10.15 / 6.83 dB | 6.38 / 3.77 dB | 10.40 / 7.21 dB | yes |
| active_power | at most 15 mW | 10.19 mW | | | yes |
| phase_gap | at least 0 ps | 13.1 ps | 44.6 ps | 12.2 ps | yes |
| supply_ripple | at least 30 dB | 36.4 dB | 32.8 dB | 36.6 dB | yes |
| wakeup | at most 1 dB | 0.0046 dB | 0.0018 dB | 0.0055 dB | yes |
| powerdown_current | at most 2 uA | | | 1.57 uA | yes |
| squarer_loop | at least 45 deg | 80.7 deg | 90.2 deg | 86.1 deg | yes |
| if_bandwidth (project row) | at least 100 MHz | 151 MHz | 131 MHz | 179 MHz | yes |
| squarer_input_range (project row) | at least 0 mV | | | 418 mV | yes |
| phase_skew, phase_duty, capacitor_mismatch, transconductor_mismatch (stretch, sigma of 12 samples) | none | 2.25 ps, 0.286 %, 0.241 %, 0.621 % | | | printed |
| harmonic_rejection_14 (model under mismatch, each of 12 samples) | at least 25 dB | 18.1 to 40.5 dB, 7 below | 3.9 to 24.3 dB, 12 below | 23.2 to 38.4 dB, 3 below | no |
| model_agreement (model against transistors) | at most 1 dB | 0.37 dB | 3.36 dB | 0.33 dB | no |
| sequencer_bench, sequencer_reset (Icarus) | at most 0 | 0 failures, 0 unknown outputs | | | yes |
| sequencer_route, sequencer_setup, sequencer_hold (stock flow, its slow and fast corners) | at most 0, at least 0 ns | 0 violations, setup 0.084 ns, hold 0.121 ns | | | yes |
| input_match (stretch) | at most -10 dB | -22.2 dB | -7.8 dB at 10.5 GHz, no figure at 12 GHz | -19.5 dB | printed, missed at slow |
| noise_figure (stretch, estimate) | at most 16 dB | 16.29 dB | 15.76 dB | 16.23 dB | printed, missed at tt and fast |

The drawn core alone (`signoff run signoff/hf_core.toml`, same CI run) ends SIGNOFF PASS: KLayout DRC clean, netgen LVS matched, 8685.5 um2, and its own row core_conversion (passive conversion of the extracted core from phase sources, at least -6 dB) reads -2.38, -3.39 and -1.55 dB at tt, slow and fast. Of the four planted faults, three were caught in the same run: one prescaler stage without its power-down reset by powerdown_current, a shortened capacitor strap in the layout script by LVS, and bias_en decoded from armed alone by sequencer_bench. The fourth, path 1's last buffer at half width, moves path 1's falling edge 6.6 to 12.2 ps late at tt and pushes 8 samples at tt and 11 at fast below 25 dB (against 7 and 3 without it), but harmonic_rejection_14 fails without it too, so signoff counts it as catching nothing, and it stands in the pending list. doc/layout.md describes the core, with its picture.

### Gain per corner

The gain per corner at f_LO 0.7 GHz (finding R7), from the conversion runs of the same CI run. The port voltage is the voltage across the matched 50 ohm port.

| Corner, temperature | Port voltage | IF output | Gain | Active power |
|---|---|---|---|---|
| tt, -40 C | 3.18 mV | 10.22 mV | 10.15 dB | 10.22 mW |
| tt, 27 C | 3.21 mV | 8.53 mV | 8.49 dB | 10.19 mW |
| tt, 85 C | 3.25 mV | 7.13 mV | 6.83 dB | 10.20 mW |
| slow, -40 C | 3.68 mV | 7.66 mV | 6.38 dB | 7.47 mW |
| slow, 85 C | 3.70 mV | 5.70 mV | 3.77 dB | 7.45 mW |
| fast, -40 C | 3.33 mV | 11.04 mV | 10.40 dB | 12.91 mW |
| fast, 85 C | 3.32 mV | 7.62 mV | 7.21 dB | 13.04 mW |

Block runs of the signal path with bench phase sources (benches/blocks/signal_path.spice, ideal phases of T_LO/6 less 35 ps with 15 ps edges, so no clock path) split the gain into its passive part, from the port voltage to the IF sum of the three path differences, and the transconductors' part, from that sum to the output. They ran on 2026-12-20 on the circuit of commit 3b41a44, before the core was drawn and its last buffers resized, and were read with the project's single-bin DFT over the last IF period. The transconductors and the load have not changed since.

| Corner, temperature | Passive part | Transconductors | Total with bench phases |
|---|---|---|---|
| tt, 27 C | 9.66 dB | 1.045 (0.39 dB) | 10.05 dB |
| slow, -40 C | 8.60 dB | 1.253 (1.96 dB) | 10.56 dB |
| slow, 85 C | 7.26 dB | 0.994 (-0.05 dB) | 7.21 dB |
| fast, 85 C | 9.65 dB | 0.869 (-1.22 dB) | 8.43 dB |
| fast, -40 C | 10.48 dB | 1.112 (0.92 dB) | 11.40 dB |

At the slow corner and 85 C the gain is the row's narrowest margin (0.77 dB). The sampling edge set it there: the switch's falling edge follows the rise of phb, and the drawn core puts about 17 fF of wire on each phase and 12 fF on each phase input. The phase driver has a 16u PMOS for that edge behind two inverters, and the last buffer's pull-down is 8u (note "Conversion gain at the slow corner: the sampling edge, not the gap", and doc/attempts/conversion-gain-slow-hot.md). The design target of 4.5 dB at every corner is not reached there.

The band at the slow and fast corners is not run in CI (band_gain is judged at tt only). `make band-corners` ran the conversion bench on the drawn core at each corner and f_LO 0.6 to 0.8 GHz (doc/data/band.csv, runs started on commits ed9fabe and 230ec69, the same circuit): 10.22 / 8.17 / 6.38 / 5.05 dB at slow and 7.43 / 7.35 / 7.21 / 6.98 / 6.67 dB at fast at f_LO 0.6 / 0.65 / 0.7 / 0.75 / 0.8 GHz. At slow and 0.8 GHz the ring does not divide (clk 4.8 GHz) and the measurement refuses the output. doc/datasheet.md plots the band.

### Mismatch

model_mismatch simulates the analog top under the kit's mismatch models with fixed seeds, 12 samples at each corner, and takes each phase's falling edge (the sampling instant) with each clock stage's share (doc/mismatch.md). Finding R2 budgets a falling-edge timing sigma of 0.85 ps. The CI run gives, pooled over the six phases and the 12 samples (scripts/mismatch_budget.tcl, the same figures as in the CI run of commit cb47057):

| Corner | Falling edge | Ring flip-flop | Phase driver | Last buffer | Duty |
|---|---|---|---|---|---|
| tt | 2.95 ps | 1.25 ps | 2.25 ps | 0.40 ps | 0.27 % |
| slow | 6.18 ps | 1.44 ps | 4.87 ps | 1.31 ps | 0.81 % |
| fast | 2.18 ps | 0.95 ps | 1.69 ps | 0.26 ps | 0.19 % |

The budget is missed at every corner, and the phase driver's three stages now take most of it. The kit draws a 2 nm length offset for every instance whatever its width, so the driver's small input inverters cannot be widened out of it. The miss stands in the pending list, and harmonic_rejection_14, the row that judges it, is missed with it: the model under each sample's own edges, capacitors and transconductors puts the image 19.6 to 23.6 dB below the wanted tone in the first three samples at tt.

### Model

The real-number model (doc/model.md) gives each path's H_k from the tracking window, the decay inside it and the hold between windows, with H_eq from equation 3.7 of the thesis (finding R1). Its known answers run in `make test`: |H_-15| = 0.16977, 0.13455, 0.12335 and 0.0096224 and |H_-14| = 0.17110, each within 1 % of a direct integration. model_agreement takes its parameters from block runs at each corner, among them the match's two-port, and compares the model's gain from its own port voltage with the conversion bench's gain_db, as the specification defines conversion gain (finding F3). The table in Results holds the earlier comparison from half the port's EMF, from the CI run of commit b001527. The figures below come from `signoff sim` of model_agreement at each corner on commit 5e55da1, the same circuit:

| Corner | Model | Transistors | gain_error_db | Model S11, 9.03 / 10.535 / 12.04 GHz |
|---|---|---|---|---|
| tt | 8.71 dB | 8.49 dB | 0.21 | −20.4 / −24.7 / −25.2 dB |
| slow | 9.78 dB | 6.38 dB | 3.41 | −12.6 / −11.9 / −11.7 dB |
| fast | 7.31 dB | 7.21 dB | 0.10 | −14.9 / −16.4 / −17.1 dB |

The model's port voltage lies within 0.25 dB of the transistors' at every corner. The slow corner misses the limit in the output: the model's static switch law does not follow the switches under the slow gate at ss and -40 C (note "Model agreement at the slow corner", doc/attempts/model-agreement-slow.md). With the plan's first-cut parameters, the model's input 1 dB compression point is -7.71 dBm at tt, and tones at 3 f_LO + IF and 9 f_LO + IF pass the paths with 12 dB and 4 dB more gain than the wanted tone, so the match must take them out (`make model-compression`, `make model-rejection`, commit 1d774a2).

### Sequencer

The sequencer's Icarus testbench (420 checks, among them a start from each of the 64 flop states with pd low) and its reset test run as the bench sequencer. The bench flow takes the RTL through the kit's stock OpenROAD flow at its slow and fast corners with a 5 % derate, and fills the block to the kit's density rules: 29 cells, 0 routing, antenna and DRC violations, setup slack 0.084 ns at the slow corner and hold slack 0.121 ns at the fast corner with seq_clk constrained at 800 MHz (doc/sequencer.md). The planted logic fault, bias_en decoded from armed alone, fails sequencer_bench with 33 failed checks.

### Clock path

The ring divides by 6 from the real squarer up to 6.0 GHz of clk at tt and fast, but only up to 4.4 GHz at slow and 4.2 GHz at slow and 85 C, so the rows at f_LO 0.7 GHz run at every corner while the slow corner misses the 4.62 GHz that 10 % of margin needs. A faster squarer driver reached 4.62 GHz at slow but cost the conversion gain at slow and 85 C, and the gain is the specification's row. doc/clock-path.md has the runs at every locked and crossed corner and the release runs.

### Tone check

The conversion and wake-up figures are the IF bin of a single-bin DFT over one IF period, which holds 20 LO periods. A single bin of an output that is no tone still reads as a plausible amplitude, so scripts/measure.tcl refuses the figure, with a message that names the bins, unless the bins at 2 IF and 3 IF and the drift across the window are each at least 20 dB below the IF bin. The drift is the change across the window of the straight line in a least-squares fit of a constant, a line and the first three IF harmonics to the means of the window's 20 LO periods. The fit takes those means because the LO feedthrough, a sine at a high harmonic of the window, would otherwise leak into the fitted slope. A linear drift 20 dB below the tone moves the IF bin by at most 0.27 dB.

| Run (2026-12-20, tt) | IF bin | 2 IF | 3 IF | Drift | Figure |
|---|---|---|---|---|---|
| conversion, f_LO 0.7 GHz, window 12 ns after release | 6.46 mV | -38.0 dB | -41.2 dB | -20.5 dB | 6.99 dB, passed |
| conversion, f_LO 0.7 GHz, window 20 ns after release | 6.48 mV | -64.0 dB | -61.2 dB | -44.8 dB | 7.02 dB, passed |
| conversion, f_LO 0.6 GHz, window 12 ns after release | 8.43 mV | -42.8 dB | -44.3 dB | -25.3 dB | 9.80 dB, passed |
| conversion, f_LO 0.8 GHz, window 12 ns after release | 3.86 mV | -4.2 dB | -7.8 dB | +11.6 dB | refused |
| wakeup, window ending 100 ns after release | 6.48 mV | -76.9 dB | -62.4 dB | -71.7 dB | 0.0087 dB, passed |

The 12 ns rows and the wake-up row come from `signoff sim` of their benches, and the 20 ns row from the conversion deck through `make block`. The wake-up bench's settled run, which is now the conversion deck itself, gave the same levels as that row. The 12 ns window opened on the tail of the output's start-up step, so the bench now waits 20 ns (doc/notes has the note). With the earlier clock path the ring did not divide by 6 at tt and 0.8 GHz, and the figure of -0.07 dB that the sign-off run of 2026-12-19 counted there was that of no tone.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF, 9 to 12 GHz, 50 Ω port |
| lo_in | input | sinusoid at 6 f_LO (3.6 to 4.8 GHz) from a 50 Ω source, 0 dBm available |
| out_p, out_n | output | differential baseband, for a next stage of 0.3 pF from each side to vss and 20 kΩ between them |
| ibias | input | 50 µA bias reference, sunk by the macro. The reference may be off while pd is high, and must be settled 10 ns after pd falls |
| pd | input | power-down, active high, 1.2 V CMOS, asynchronous |
| ready | output | high once the wake-up sequence has released the counter |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), one supply net for the whole macro |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Yosys, Icarus Verilog and Tcl. The project's sign-off tool, `signoff`, must be on the path: it runs every bench at the corners of the specification and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Run the conversion bench at the typical corner, which builds the netlists first:

    make conversion

Run the project's tests (measurement scripts, the model's known answers and the sequencer's RTL testbench):

    make test

Both commands build what they need from source on a fresh machine: the leaf netlists from the xschem schematics, the sequencer's SPICE from its RTL, the power-down bench's start file and the core's layout (build/layout/hf_core.gds, drawn by Magic from layout/hf_core.tcl). You need Magic, netgen and KLayout for the layout and its checks. `.ci/run` builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics with symbols: hf_core, hf_squarer, hf_tspc, hf_tspc_set, hf_clock_gate, hf_prescaler_gate, hf_phase_driver, hf_gm, hf_load, hf_bias, hf_supply_filter |
| spice/ | the levels above: hf_clockgen, hamlet_fold_analog, hamlet_fold, and the generated hf_sequencer |
| layout/ | the Magic script that draws hf_core (`make layout`, and `make layout-png` for its picture) |
| rtl/ | the wake-up sequencer in SystemVerilog, and its synthesis rule |
| flow/ | the sequencer through the kit's stock OpenROAD flow, its SDC, settings and density fill (`sh flow/run.sh`) |
| model/ | the real-number SystemVerilog model of the six paths and its make targets (`make model_test`, `make model-harmonics`, `make model-rejection`, `make model-compression`); doc/model.md |
| benches/ | the sign-off benches (model_mismatch and the core's core_conversion among them), their shared ports, bias reference and next-stage load (stimulus.spice), and block testbenches in benches/blocks (`make block BENCH=... CORNER=tt`) |
| scripts/ | measurements, the ring check, the block testbench runner and its sweeps (`make clock-sweep`, `make clock-release`, `make crossed-corners`), the sequencer's synthesis script |
| signoff/ | the macro's sign-off configuration, the drawn core's (hf_core.toml), the specification's limits and the pending list |
| doc/ | the datasheet, design review, model, sequencer, input match, clock path, crossed corners, the core's layout, mismatch, CPU budget, design notes, recorded attempts; data tables and plots (`make plots`, doc/datasheet-plots.md) |

## Simulation cost

The measured CPU per timepoint is 27.5 ms for the whole macro (623 MOS, 10 ns at 1 ps steps, 10017 timepoints in 276 s) and 15.6 ms for the analog top (349 MOS, the conversion bench at 1 ps steps), about 45 us per MOS and timepoint. The steady-state benches use a 2.5 ps maximum step. At tt and f_LO 0.7 GHz the conversion gain was 7.849 dB at 2.5 ps (18496 timepoints, 339 s) and 7.887 dB at 1 ps (43585 timepoints, 681 s), so the coarser step costs 0.04 dB. Those runs were made on the circuit of 2026-12-19 and were not repeated on the rebuilt clock path.

The table gives ngspice's transient analysis time per bench, summed over its runs, from the CI run on a clean clone of commit b001527. That run took 48.8 minutes (2927 s) of wall time on 8 cores with nothing beside it: 28.7 minutes in the macro's spec check and 19.1 minutes in its planted faults, most of those in the fault on harmonic_rejection_14, which reruns the 36 mismatch samples. It is inside the 120-minute limit and over the 30-minute aim.

| Bench | Runs | CPU |
|---|---|---|
| conversion | 9 | 40.8 min |
| wakeup | 3, each a 105 ns whole-macro run and a 52 ns analog-top run side by side | 64.7 min |
| model_mismatch | 36 samples, each with its block runs and the model | 28.9 min |
| model_agreement | 3, each a clock-path run, block runs, the model and a conversion run | 17.2 min |
| match | 3, each three tones | 27.9 min |
| ripple | 3, each two 35 ns runs | 10.8 min |
| powerdown | 1 | 5.7 min |
| phases | 3 | 3.5 min |
| noise | 3, each a clock-path run, block runs, .noise and the model | 2.6 min |
| sequencer, flow | 1 each | seconds of Icarus; the flow about 75 s of wall time |
| squarer_loop, if_bandwidth | 3 each, .ac | under 1 s each |

The wake-up runs and the fault on harmonic_rejection_14 set the floor. doc/cpu.md keeps the figures of the earlier runs and the wall time of every CI run on a clean clone.
