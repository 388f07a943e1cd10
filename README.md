# hamlet-fold

hamlet-fold is a hard receiver macro in IHP SG13G2 at 1.2 V. It is a mixer-first front end that converts 9 to 12 GHz straight to baseband on the 15th harmonic of a 0.6 to 0.8 GHz six-phase clock. Six NMOS switches sample the matched RF node onto six MIM capacitors, one phase each. Three PMOS-input transconductors subtract path n+3 from path n, so only harmonics at odd multiples of three survive, and the 15th does the conversion. The technique follows "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency" (IIT Madras, 2019), sections 3.2 and 4.

```
 rf_in ─[tapped coil]─[L-match]─ sw ─┬─ S1 ─ bb1 ─ C1       bb1 ─(+)gm_a(−)─ bb4 ─┐
 (50 Ω)                              ├─ S2 ─ bb2 ─ C2       bb3 ─(+)gm_b(−)─ bb6 ─┼─ load ─ out_p, out_n
                                     ├─ ...                 bb5 ─(+)gm_c(−)─ bb2 ─┘
                                     └─ S6 ─ bb6 ─ C6
 lo_in ─ C ─ squarer ─ clk (6 f_LO) ─┬─ TSPC ring ÷6 ─ non-overlap drivers ─ last buffers ─ ph1..ph6
 (50 Ω)     (gated by pd)            └─ TSPC prescaler ÷8 ─ seq_clk ─ sequencer ─ bias_en, cnt_rst_n, ready
 ibias ─ bias mirror (power-down switches) ─ three tail currents
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from one run: the sign-off run of 2026-12-19, `signoff run signoff/hamlet_fold.toml` on commit "Differential load capacitor to 5.4 pF for supply ripple". The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, high R and C) and fast (ff, 1.32 V, 85 C, low R and C). The clean-clone CI run of commit b755930 printed the same figures. The pending list says why each miss stands.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| band_gain, f_LO 0.6 / 0.7 / 0.8 GHz | at least 3 dB | 9.80 / 6.99 / -0.07 dB | | | no, at 0.8 GHz |
| conversion_gain, -40 C / 85 C | at least 3 dB | 8.76 / 4.96 dB | 19.26 / 0.60 dB | 11.11 / 7.63 dB | no, at slow |
| active_power | at most 15 mW | 6.33 mW | | | yes |
| phase_gap | at least 0 ps | 39.4 ps | no figure | 23.4 ps | no, at slow |
| supply_ripple | at least 30 dB | 31.2 dB | -8.5 dB | 36.6 dB | no, at slow |
| wakeup | at most 1 dB | 0.023 dB | 18.6 dB | 0.047 dB | no, at slow |
| powerdown_current | at most 2 uA | | | 1.04 uA | yes |
| squarer_loop | at least 45 deg | 74.3 deg | 82.1 deg | 76.5 deg | yes |
| harmonic_rejection_14, model_agreement, sequencer rows | | | | | not built |
| stretch rows (mismatch figures, input_match, noise_figure) | | | | | not built |

The baseband load, the transconductor wells and the supply of the phase drivers and last buffers have changed since that run, and the if_bandwidth row was added. The note "Supply ripple through the transconductor well" in doc/notes gives the single-bench runs made on the changed circuit (for example 35.9 dB of supply ripple rejection and 7.58 dB of conversion gain at tt, and 131 MHz of bandwidth at slow).

The slow-corner figures are those of a receiver whose ring counter does not divide by 6: at the slow corner the six-stage TSPC ring runs up to a clk between 1.8 and 3.6 GHz, below the 4.2 GHz that f_LO 0.7 GHz needs, and at tt it runs at 4.2 GHz but not at 4.8 GHz. The attempts so far are recorded in doc/attempts.

The gain per corner at f_LO 0.7 GHz, with the transconductors' share split out in block runs, is the table that the review asked for (finding R7). Block runs of the signal path with bench phase sources (benches/blocks/signal_path.spice, on the circuit as it stood before the pair's n-well moved to vdd) gave a transconductor gain of 1.06 at tt and 27 C and 0.54 at the fast corner and 85 C. The whole-circuit figures above already include that change.


### Tone check

The conversion and wake-up figures are the IF bin of a single-bin DFT over one IF period, which holds 20 LO periods. A single bin of an output that is no tone still reads as a plausible amplitude, so scripts/measure.tcl refuses the figure, with a message that names the bins, unless the bins at 2 IF and 3 IF and the drift across the window are each at least 20 dB below the IF bin. The drift is the change across the window of the straight line in a least-squares fit of a constant, a line and the first three IF harmonics to the means of the window's 20 LO periods. The fit takes those means because the LO feedthrough, a sine at a high harmonic of the window, would otherwise leak into the fitted slope. A linear drift 20 dB below the tone moves the IF bin by at most 0.27 dB.

| Run (2026-12-20, tt) | IF bin | 2 IF | 3 IF | Drift | Figure |
|---|---|---|---|---|---|
| conversion, f_LO 0.7 GHz, window 12 ns after release | 6.46 mV | -38.0 dB | -41.2 dB | -20.5 dB | 6.99 dB, passed |
| conversion, f_LO 0.7 GHz, window 20 ns after release | 6.48 mV | -64.0 dB | -61.2 dB | -44.8 dB | 7.02 dB, passed |
| conversion, f_LO 0.6 GHz, window 12 ns after release | 8.43 mV | -42.8 dB | -44.3 dB | -25.3 dB | 9.80 dB, passed |
| conversion, f_LO 0.8 GHz, window 12 ns after release | 3.86 mV | -4.2 dB | -7.8 dB | +11.6 dB | refused |
| wakeup, window ending 100 ns after release | 6.48 mV | -76.9 dB | -62.4 dB | -71.7 dB | 0.0087 dB, passed |

The 12 ns rows and the wake-up row come from `signoff sim` of their benches, and the 20 ns row from the conversion deck through `make block`. The wake-up bench's settled run, which is now the conversion deck itself, gave the same levels as that row. The 12 ns window opened on the tail of the output's start-up step, so the bench now waits 20 ns (doc/notes has the note). At 0.8 GHz the ring counter does not divide by 6 at tt, and the figure of -0.07 dB in the table above was that of no tone.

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

Run the project's tests (measurement scripts and the sequencer's RTL testbench):

    make test

Both commands build what they need from source on a fresh machine: the leaf netlists from the xschem schematics, the sequencer's SPICE from its RTL, and the power-down bench's start file. `.ci/run` builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics with symbols: hf_core, hf_squarer, hf_tspc, hf_phase_driver, hf_gm, hf_load, hf_bias, hf_supply_filter |
| spice/ | the levels above: hf_clockgen, hamlet_fold_analog, hamlet_fold, and the generated hf_sequencer |
| rtl/ | the wake-up sequencer in SystemVerilog, and its synthesis rule |
| benches/ | the sign-off benches, their shared ports, bias reference and next-stage load (stimulus.spice), and block testbenches in benches/blocks (`make block BENCH=... CORNER=tt`) |
| scripts/ | measurements, the block testbench runner, the sequencer's synthesis script |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, layout plan, CPU budget, design notes |

## Simulation cost

The measured CPU per timepoint is 27.5 ms for the whole macro (623 MOS, 10 ns at 1 ps steps, 10017 timepoints in 276 s) and 15.6 ms for the analog top (349 MOS, the conversion bench at 1 ps steps), about 45 us per MOS and timepoint. The steady-state benches use a 2.5 ps maximum step. At tt and f_LO 0.7 GHz the conversion gain was 7.849 dB at 2.5 ps (18496 timepoints, 339 s) and 7.887 dB at 1 ps (43585 timepoints, 681 s), so the coarser step costs 0.04 dB. Both runs were made with a 2.6 pF differential load capacitor, before it went to 5.4 pF. doc/cpu.md has the table per bench.

| Bench | Runs | CPU |
|---|---|---|
| conversion | 9 | 52.7 min |
| wakeup | 3, each a 105 ns whole-macro run and a 44 ns analog-top run | 80.2 min |
| ripple | 3, each two 35 ns runs | 12.4 min |
| powerdown | 1 | 6.9 min |
| phases | 3 | 3.4 min |
| squarer_loop | 3 | under 1 s each |
| whole sign-off run | 22 | 155.6 min of ngspice, 34.4 min wall on 8 cores |

The wake-up runs set the floor. The whole sign-off run above took 34.4 minutes of wall time, over the 30-minute aim. Since then the wake-up bench runs its two simulations side by side, which takes about 6 minutes off that floor. The CI run on a clean clone took 32 minutes of wall time (1924 s), as doc/cpu.md records.

