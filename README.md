# hamlet-fold

hamlet-fold is a hard receiver macro in IHP SG13G2 at 1.2 V. It is a mixer-first front end that converts 9 to 12 GHz straight to baseband on the 15th harmonic of a 0.6 to 0.8 GHz six-phase clock. Six NMOS switches sample the matched RF node onto six MIM capacitors, one phase each. Three PMOS-input transconductors subtract path n+3 from path n, so only harmonics at odd multiples of three survive, and the 15th does the conversion. The technique follows "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency" (IIT Madras, 2019), sections 3.2 and 4.

```
 rf_in ─[tapped coil]─[L-match]─ sw ─┬─ S1 ─ bb1 ─ C1       bb1 ─(+)gm_a(−)─ bb4 ─┐
 (50 Ω)                              ├─ S2 ─ bb2 ─ C2       bb3 ─(+)gm_b(−)─ bb6 ─┼─ load (two poles) ─ out_p, out_n
                                     ├─ ...                 bb5 ─(+)gm_c(−)─ bb2 ─┘
                                     └─ S6 ─ bb6 ─ C6
 lo_in ─ C ─ squarer ─ clk (6 f_LO) ─┬─ synchroniser ─ rel, run (ring release)
 (50 Ω)     (gated by pd)            ├─ gate ─ clk_ring ─┬─ one-hot TSPC ring ÷6 ─ steering latches ─ s1..s3, sb1..sb3 ─┐
                                     │                   └─ one-hot TSPC ring ÷3 ─ edge drivers ─ e1..e3 ─────────────────┴─ last stages ─ ph1..ph6
                                     └─ gate ─ TSPC prescaler ÷8 ─ seq_clk ─ sequencer ─ bias_en, cnt_rst_n, ready
 last stages, in the core: ph(p) = NOR(e_p, sb_p) and ph(p+3) = NOR(e_p, s_p), for p = 1, 2, 3
 ibias ─ bias mirror (power-down switches) ─ three tail currents
 vdd ─ RC filter ─ vdd_clk (edge drivers, steering latches, last stages)
```

The ring of three sets the falling edge of every phase, which is the sampling instant, so phases p and p+3 fall through the same edge driver and differ by one NMOS of the last stage. The ring of six only steers each edge to phase p or p+3 through the latches.

## Results

This table is from the CI run on a clean clone of commit a890fc2 (`.ci/run`, `signoff run` on both configurations), with the shared sampling edges drawn above and the ring gate whose first stage is self-biased and whose driver pulls down with 36u. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C). The pending list (signoff/pending) says why each open item stands, and doc/results.md gives the detail of the runs.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| band_gain, f_LO 0.6 / 0.7 / 0.8 GHz | at least 3 dB | 9.72 / 8.86 / 7.40 dB | | | yes |
| conversion_gain, -40 C / 85 C | at least 3 dB | 10.50 / 7.20 dB | 7.31 / 4.54 dB | 10.59 / 7.41 dB | yes |
| active_power | at most 15 mW | 13.74 mW | | | yes |
| phase_gap | at least 0 ps | 21.7 ps | 47.1 ps | 18.5 ps | yes |
| phase_top (project row) | at least 50 ps | 133.7 ps | 76.6 ps | 153.8 ps | yes |
| supply_ripple, ripple centred on the corner's supply | at least 30 dB | 35.8 dB | 27.7 dB | 37.2 dB | no, at slow |
| ripple_one_token, ripple_one_token_hot (project rows: periods without exactly one token in each ring under that ripple; the second at ss, 1.08 V, 85 C) | at most 0 | 0 | 0, and 0 at 85 C | 0 | yes |
| wakeup | at most 1 dB | 0.0039 dB | 0.0020 dB | 0.0023 dB | yes |
| powerdown_current | at most 2 uA | | | 1.77 uA | yes |
| squarer_loop | at least 45 deg | 80.7 deg | 90.2 deg | 86.1 deg | yes |
| if_bandwidth (project row) | at least 100 MHz | 151 MHz | 131 MHz | 179 MHz | yes |
| squarer_input_range (project row) | at least 0 mV | | | 419 mV | yes |
| phase_skew, phase_duty, capacitor_mismatch, transconductor_mismatch (stretch, sigma of 12 samples) | none | 0.155 ps, 0.030 %, 0.185 %, 0.679 % | | | printed |
| harmonic_rejection_14 (model under mismatch, each of 12 samples) | at least 25 dB | 40.9 to 56.4 dB | 35.9 to 54.9 dB | 42.7 to 61.3 dB | yes |
| model_agreement (model against transistors) | at most 1 dB | 0.04 dB | 2.86 dB | 0.14 dB | no, at slow |
| sequencer_bench, sequencer_reset (Icarus) | at most 0 | 0 failures, 0 unknown outputs | | | yes |
| sequencer_route, sequencer_setup, sequencer_hold (stock flow, its slow and fast corners) | at most 0, at least 0 ns | 0 violations, setup 0.084 ns, hold 0.121 ns | | | yes |
| input_match (stretch) | at most -10 dB | -20.3 dB | -11.1 dB at 9 GHz, -8.2 dB at 10.5 GHz, no figure at 12 GHz | -20.5 dB | printed, missed at slow |
| noise_figure (stretch, estimate) | at most 16 dB | 16.56 dB | 17.50 dB | 16.37 dB | printed, missed |
| core_conversion (hf_core.toml, extracted core from phase sources) | at least -6 dB | -2.66 dB | -3.09 dB | -1.91 dB | yes |

Every row but the model and sequencer rows is simulated on transistors, with the drawn core extracted (capacitance only) and every other block from its schematic. signoff labels these figures "schematic" because most leaf cells have no layout. Both misses are at the slow corner.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Yosys, Icarus Verilog, Magic and Tcl, and the project's sign-off tool `signoff` on the path. When `$PDK_ROOT/ihp-sg13g2` is missing, every make target that needs the kit stops at once with a message that names PDK_ROOT and the kit. Both commands below build what they need from source on a fresh machine: the leaf netlists from the xschem schematics, the sequencer's SPICE from its RTL, the power-down bench's start file and the core's layout.

Run the conversion bench at the typical corner:

    make conversion

It runs five simulations of the analog top at tt, one for each point of the rows band_gain, conversion_gain and active_power (f_LO 0.6, 0.7 and 0.8 GHz at 27 C, and f_LO 0.7 GHz at -40 and 85 C). Each is a `signoff sim` of its own, because `signoff sim` prints nothing until its last run ends, and a line is printed as each one ends with its corner, its point, its time and its figures. Two run at a time unless you set `JOBS` (`make conversion JOBS=5` runs all five at once, on five cores). `SIM_FLAGS` passes options to every `signoff sim` of the make targets, so `make conversion SIM_FLAGS=--schematic` runs the core from its schematic instead of its layout.

The whole command takes about 22 minutes with `JOBS=2`, each simulation 7 to 8 minutes of one core. `make conversion JOBS=2 SIM_FLAGS=--schematic` on commit 594f40f, beside other simulations on an 8-core machine, printed the lines below. It ran on the schematic core, because the drawn core of that commit had no labels yet on the edge inputs e1 to e3, so signoff could not extract it.

    conversion: 5 runs at tt, 2 at a time, each several minutes of one core
    conversion: tt, f_LO 0.7 GHz, 27 C, 7 min 24 s: power_mw=14.05 gain_db=10.395
    conversion: tt, f_LO 0.6 GHz, 27 C, 7 min 37 s: power_mw=12.489 gain_db=11.149
    conversion: tt, f_LO 0.8 GHz, 27 C, 7 min 13 s: power_mw=15.5 gain_db=9.0346
    conversion: tt, f_LO 0.7 GHz, -40 C, 7 min 31 s: power_mw=14.101 gain_db=12.041
    conversion: tt, f_LO 0.7 GHz, 85 C, 7 min 48 s: power_mw=14.075 gain_db=8.8256
    conversion: done in 22 min 25 s, logs and run folders in build/conversion

These figures are not a sign-off. `signoff sim` judges every row at the point that each run is given, so it applies the active-power limit at 0.8 GHz as well, and the command therefore fails only when a point gives no gain figure. Only `signoff run signoff/hamlet_fold.toml` judges the rows, and only a run whose last line is SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list).

Run the project's tests:

    make test

It runs the missing-kit test, the tests of the measurement scripts and the ring check, the model's known answers and the sequencer's RTL testbench in Icarus, and prints one count of passed and failed tests at the end. It takes under a minute once the netlists are built (45 s on commit 594f40f).

`.ci/run` builds everything from a clean tree, runs the tests and then `signoff run` on each configuration in signoff/. It needs netgen, KLayout with its Python module, OpenROAD and the OpenROAD flow scripts as well, for the layout checks and the sequencer's flow.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | ports, operating conditions, use, LO input, bias input, results and curves, for the integrator |
| doc/results.md | the CI run in detail: gain per corner, band at every corner, tone check, drawn core and planted faults |
| doc/clock-path.md | the clock path and its frequency range and release runs |
| doc/mismatch.md | the mismatch bench and the falling-edge budget |
| doc/model.md | the real-number model, its tests, parameters and sweeps |
| doc/sequencer.md | the wake-up sequencer, its testbench and the stock flow |
| doc/input-match.md, doc/crossed-corners.md, doc/layout.md | input match, crossed corners, the drawn core |
| doc/cpu.md | simulation cost per bench and the wall time of every CI run |
| doc/datasheet-plots.md | how the datasheet's plots and their tables are made |
| doc/design_review.rst, doc/notes/, doc/attempts/ | the design review's findings, design notes and recorded attempts |

## Sources

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics with symbols: hf_core, hf_squarer, hf_tspc, hf_tspc_set, hf_clock_gate, hf_prescaler_gate, hf_edge_driver, hf_steer, hf_gm, hf_load, hf_bias, hf_supply_filter |
| spice/ | the levels above: hf_clockgen, hamlet_fold_analog, hamlet_fold, and the generated hf_sequencer |
| layout/ | the Magic script that draws hf_core (`make layout`, and `make layout-png` for its picture) |
| rtl/ | the wake-up sequencer in SystemVerilog, and its synthesis rule |
| flow/ | the sequencer through the kit's stock OpenROAD flow, its SDC, settings and density fill (`sh flow/run.sh`) |
| model/ | the real-number SystemVerilog model of the six paths and its make targets (`make model_test`, `make model-harmonics`, `make model-rejection`, `make model-compression`) |
| benches/ | the sign-off benches, their shared ports, bias reference and next-stage load (stimulus.spice), and block testbenches in benches/blocks (`make block BENCH=... CORNER=tt`) |
| scripts/ | measurements, the ring check, the block testbench runner and its sweeps (`make clock-sweep`, `make clock-release`, `make crossed-corners`, `make lo-power`), the sequencer's synthesis script |
| signoff/ | the macro's sign-off configuration, the drawn core's (hf_core.toml), the specification's limits and the pending list |
| tests/ | the project's tests, their cases and the planted faults |
