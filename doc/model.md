# Real-number model

The model describes hamlet-fold as six switched-RC paths and three transconductor pairs, and is written in SystemVerilog that runs in Icarus (`iverilog -g2012`). It gives the conversion gain from the port voltage, the input match, each path's harmonic transfer functions H_k, the rejection of the image at 14 f_LO + IF and of the tones at 13 and 17 f_LO + IF, the folded noise and, in a time-domain form, the compression. It is built from model/complex_math.sv (a packed pair of reals with the complex operations) and model/hamlet_fold_model.sv.

## Equations

A tone e^{j2πft} at the switch node leaves each path as the sum over k of H_k(f) e^{j2π(f + k f_LO)t}. The wanted tone f = 15 f_LO + IF therefore reaches the IF through k = −15, and the image 14 f_LO + IF through k = −14. The known-answer tests hold the model to this convention.

Each path takes H_eq from the adjoint network (equation 3.7 of the thesis, "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency", section 3.1). Its H_k is built from the hold between windows, the decay of the held value inside the window and the tracking of the input. With T_h = T_s − τ, f_k = f + k f_s, b = 1/RC + j2πf_k, a_k the Fourier coefficient of the window [T_h, T_s] and the window sampled at its end:

H_k = (H_eq/T_s)·[(1 − e^{−j2πf_k T_h})/(j2πf_k) + e^{−j2πf_k T_h}·(1 − e^{−bτ})/b] + [T_s a_k − e^{−j2πk f_s T_h}·(1 − e^{−bτ})/b] / [T_s (1 + j2πf RC)]

Equation 3.11 of the thesis as printed leaves out the hold and reads about 18 dB low (finding R1 of the design review), so it is not used. Path n has its own R_n = rs_ohm + r_on,n, C_n, on-time τ_n and sampling-edge delay d_n. Its window ends at (n − 1) T_LO/6 + d_n, and that time t_n multiplies H_k by e^{−j2πk f_s t_n} (equation 3.13 of the same thesis, section 3.2).

The pairs combine the paths as v1 − v4 (gm_a), v3 − v6 (gm_b) and v5 − v2 (gm_c), which is equation 3.16 of the thesis. The output is

v_out,diff = V_th · Σ_pairs gm_pair · (v_plus − v_minus) · zload_ohm / 2

where V_th is the open-circuit voltage at sw and the path voltages are taken per volt of it.

### Source and port

The match and the core's own load at sw, with every switch off, form a two-port from rf_in to the switches, given as ABCD at each frequency that the model needs (V_p = A V_sw + B I_sw, I_p = C V_sw + D I_sw, with I_sw flowing into the switches). With the source EMF E behind Z_0 = port_ohm, the Thevenin at sw for a tone at f is

V_th = E / (A + Z_0 C),  Z_th = (B + Z_0 D) / (A + Z_0 C)

Each path is driven by V_th through R_n = Re Z_th + r_on,n, so every tone is computed with the Thevenin of its own frequency. The paths then give the output above. The reactance of Z_th stays out of the path kernel, which is real.

Path n's capacitor voltage holds H_k,n V e^{j2π(f + k f_LO)t} for every k, and its current is C_n dv/dt. The current at the input frequency is therefore the k = 0 term, j2πf C_n H_0,n V, which takes no phase from the path's place in the LO period. The admittance of the switches at sw is that sum with each path driven from an ideal voltage at sw (R_n = r_on,n):

Y = Σ_n j2πf C_n H_0,n(f)

The two-port then gives the switch node and the port:

V_sw = V_th / (1 + Z_th Y),  V_p = (A + B Y) V_sw,  Z_in = (A + B Y) / (C + D Y),  S11 = (Z_in − Z_0) / (Z_in + Z_0)

and the conversion gain is |v_out,diff| / |V_p|, the specification's definition. The admittance is a property of the core alone on purpose: taken through the resistive Thevenin, it leaves out the charge that the sw node's own capacitance gives a path at the start of its window, and put the port voltage 1.4 dB high at tt (note "Model port voltage from the resistive source"). Without a two-port the model takes rs_ohm and vth_gain as a source that is flat in frequency and prints no port figures.

The tones at 13 f_LO + IF and 17 f_LO + IF reach the IF through k = −13 and −17. Each pair passes them, and the three pairs cancel them, so the timing between pairs sets hr13 and hr17, while the image at k = −14 is set within each pair.

The time-domain form steps each path capacitor with the exact exponential update for an input that is linear across the step, and holds it between windows. A step that crosses a window edge is split at the edge. For compression each pair follows i = I_tail · tanh(gm·v_d / I_tail), which has the small-signal gm and saturates at the tail current.

The time-domain form takes the switches' current at f from the charge that each path's capacitor takes in each step, C_n Δv_n at the step's middle, over the last IF period. For the admittance it runs a second time with every path driven from an ideal voltage at sw.

When a path is given gate edges (rise and fall times), the time-domain form drops the ideal window. Its gate is then a trapezoid whose edges cross half the gate level at the window's ends, and its switch conducts (v_g − V_T)/(r_on·(V_G − V_T)) above the threshold V_T, so it has r_on at the full gate level V_G. The conductance is taken at the middle of each step. This is the form that model_agreement and harmonic_rejection_14 use, because the sampling edge of the circuit is not fast against the RF period (30 ps at tt and 44 ps at slow, 10 to 90 %).

## Parameter file

A parameter file holds one `name value` pair a line, and `#` starts a comment. The model stops with $fatal (exit code 1) and a message that names the file, and the line or the parameter, for a missing file, a missing name, an unknown name, a name given twice, a value that is not a number, a line with other than two words, a non-positive R, C, τ, gm, f_LO, IF or load, and a window no shorter than T_LO.

| Name | Unit | Meaning |
|---|---|---|
| flo_hz, fif_hz | Hz | LO frequency and IF |
| rs_ohm | Ω | without a two-port, Thevenin resistance of the source and match at the switch node |
| vth_gain | | without a two-port, open-circuit switch-node voltage over the matched port voltage |
| twoport1_hz to twoport16_hz, twoportN_a_re, twoportN_a_im to twoportN_d_im | Hz, and as ABCD | optional, the two-port from rf_in to the switches at up to 16 frequencies, each entry whole; it must hold 13, 14, 15 and 17 f_LO + IF, and rs_ohm and vth_gain must then be left out |
| r1_ohm to r6_ohm | Ω | switch on-resistance of each path |
| c1_f to c6_f | F | path capacitor with the transconductor's gate |
| tau1_s to tau6_s | s | on-time of each path |
| delay1_s to delay6_s | s | delay of each path's sampling edge from its ideal place |
| gm_a_s, gm_b_s, gm_c_s | S | small-signal gm of each pair |
| zload_ohm | Ω | magnitude of the differential load at the IF, next stage included |
| itail_a_a, itail_b_a, itail_c_a | A | optional, tail current of each pair for the compression law (default 0.6 mA, the plan's value) |
| port_ohm | Ω | optional, port resistance for the input power (default 50) |
| temp_c | °C | optional, switch temperature for the noise (default 27) |
| rise1_s to rise6_s, fall1_s to fall6_s | s | optional, 10 to 90 % rise and fall time of each gate (default 0, the ideal window) |
| gate1_v to gate6_v | V | optional, the level each gate reaches (default vgate_v) |
| vgate_v, vt_v | V | optional, the gate level at which r1_ohm to r6_ohm hold, and the switch threshold (default 1.2 and 0) |

## Running it

You call the model from Tcl through scripts/model.tcl, which compiles it once into build/model/ of the source tree (or the folder you give to `model::build_folder`) and works from any current folder:

    source scripts/model.tcl
    set figures [model::run model/params/tt.txt]
    dict get $figures gain_db

`model::run PARAMFILE ?PLUSARGS?` returns a dict of the `name = number` lines. It raises an error when vvp exits non-zero, when the output holds an error, a warning or a value that is not a number, when the run does not reach its end, or when a figure of the mode is missing. You can also run the image directly with `vvp -n build/model/hamlet_fold_model.vvp +params=FILE +mode=MODE`.

| Plusarg | Effect |
|---|---|
| +mode=gain | default: gain_db, h13 to h17, hr14_db, hr13_db, hr17_db and sum13 to sum17 (every mode prints these), and with a two-port the port figures of the frequency form |
| +mode=harmonics +kmin=K +kmax=K | for each k: h_K (\|H_k\| of path 1), sum_K (\|Σ pair differences\| with unit weights) and out_K (port to output), with the input at IF − k f_LO; K is written m15 for −15 and p3 for +3 |
| +mode=rejection +kmax=K | worst_k, worst_rejection_db and rejection_K_db for k = −33 to +3 in steps of 6, and k = +15 |
| +mode=direct | h15_td and h14_td of path 1 by direct integration in time, and path 1's current at 15 f_LO + IF from its switch alone, closed form (current15_re, current15_im) and direct (current15_td_re, current15_td_im) |
| +mode=port +pin=DBM | gain_td_db of the time-domain form at one input power, and with a two-port its port figures (suffix _td) |
| +mode=transient +pin=DBM | gain_td_db, and hr14_td_db, hr13_td_db and hr17_td_db from one more run for each tone at the same power |
| +mode=compression +pmin=DBM +pmax=DBM | gain_td_db, sweep_start_dbm, sweep_N (gain at pmin + N dBm) and p1db_dbm |
| +mode=noise +fmin +fmax +points +kmax | folded source, switch and DSB noise densities at each IF point |
| +flo=HZ | moves f_LO, sets the IF to f_LO/20 and keeps each window's gap to the next |
| +pairing=same_sign | the wrong pairing (1,4), (2,5), (3,6), for comparison |

The sweeps (harmonics, rejection, noise) take the wanted tone's source at every frequency. The figures are:

| Figure | Meaning |
|---|---|
| gain_db | 20 log10 of the IF output over the matched port voltage, half the EMF, at 15 f_LO + IF |
| port_gain_db | 20 log10 of the IF output over the model's own port voltage \|V_p\| |
| vport, vsw (and _re, _im) | V_p and V_sw per volt of EMF |
| ycore_re, ycore_im | the switches' admittance Y at sw, in S |
| zin_re, zin_im, s11_db | the port's impedance and S11 |
| h13, h14, h15, h17 | \|H_k\| of path 1 at its tone, k = −13, −14, −15 and −17 |
| hr14_db, hr13_db, hr17_db | wanted tone over the tone at 14, 13 or 17 f_LO + IF at the output, for the same EMF; a residual more than 200 dB down is printed as 200 |
| sum13 to sum17 | \|Σ pair differences\| at k = −13 to −17 with unit weights |

## Tests

`make model_test` runs tests/model_test.tcl, and `make test` runs it through tests/run.tcl. It takes about 40 s, most of it in the five runs of the time-domain form. Each known answer is checked by two routes. The closed form is the H_k above. The direct route integrates one path capacitor in time under e^{j2πft}, 250 steps a window, until its start has decayed by e^{−20}, and takes the Fourier coefficient at f + k f_LO over the next LO period by the trapezoid rule. The cases sit in tests/cases/model/ with f_LO 0.7 GHz, IF 35 MHz, τ = T_LO/6 and no delay. The figures below are from commit 1d774a2.

| Case | Expected | Closed form | Direct integration |
|---|---|---|---|
| \|H_−15\|, 100 Ω, 1 pF | 0.170 | 0.1697657101 | 0.1697247999 |
| \|H_−15\|, 100 Ω, 2 pF | 0.135 | 0.1345468805 | 0.1344976592 |
| \|H_−15\|, 60 Ω, 5 pF | 0.123 | 0.1233473454 | 0.1232942402 |
| \|H_−15\|, 1 kΩ, 10 pF | 0.0096 | 0.009622409695 | 0.009616638892 |
| \|H_−14\|, 100 Ω, 1 pF | 0.171 | 0.1711013382 | 0.1709888091 |

Each must lie within 1% of the expected value, and the two routes within 0.1% of each other. The test also checks these:

- With six equal paths, the design pairing passes k = −15, −9, −3 and +3 as six times one path and cancels every other k from −16 to +6, −14 among them.
- The same-sign pairing (1,4), (2,5), (3,6) passes k = ±1, 5 and −13 as four paths and k = −15 and −3 as two paths. It still cancels even k, −14 among them, because k = −14 sees paths n and n+3 in phase. Its loss at k = −15 is 9.5 dB and it lets tones at 13 f_LO and 17 f_LO in.
- A 1 ps late sampling edge on path 4 alone, or on path 1 alone, gives hr14_db = 39.706 dB, within 0.1 dB of the small-angle estimate 20 log10(6 h15 / (h14 · 2π · 14 f_LO · 1 ps)) = 39.71 dB.
- The same 1 ps on paths 1 and 4 together leaves the image cancelled (hr14_db and hr14_td_db at the 200 dB cap), because k = −14 sees the two paths of a pair in phase. It turns pair a's 2 h_k at k = −13 and −17, so hr13_db and hr17_db must lie within 0.1 dB of 20 log10(6 h15 / (2 h_k · 2π · k f_LO · 1 ps)), 35.04 and 35.05 dB, and the time-domain form within 0.1 dB of the frequency form.
- The time-domain form at −40 dBm gives 7.947 dB against 7.952 dB from the closed form (model/params/tt.txt), within 0.05 dB.
- A missing file and eight garbled files exit non-zero with the file and the line or name in the message, and model::run refuses each. Three of them break the two-port: an entry with one value missing, rs_ohm given beside a two-port, and no entry at 14 f_LO + IF.

The port figures are checked on the paths of the 100 Ω, 1 pF case (switch 50 Ω, so 50 Ω from the source). Path 1's current at 15 f_LO + IF from its switch alone, j2πf C H_0, must lie within 1 % of 2.948 + j0.871 mS and within 0.1 % of the direct route, which takes (x − v)/R at the middle of each step. The admittance Y is then six times the direct route's current, and two known two-ports from a 50 Ω port give known answers:

| Two-port | V_sw per volt of EMF | V_p | Z_in |
|---|---|---|---|
| through (tests/cases/model/through.txt) | 1 / (1 + 50 Y) | V_sw, exactly | 1/Y |
| 50 Ω in series (series_50.txt) | 1 / (1 + 100 Y) | V_sw (50 + 1/Y) Y | 50 + 1/Y |

Each must hold within 0.2 % in magnitude and phase, S11 within 0.05 dB of (Z_in − 50)/(Z_in + 50), and the series case's Z_in must be the through case's plus 50 Ω within 1 ppm. The time-domain form's port voltage through the through two-port must lie within 0.2 % of the frequency form's, its gain from the port within 0.05 dB and its S11 within 0.1 dB.

tests/twoport.test checks benches/model_params.tcl's reader of the two-port deck on a series impedance into a shunt admittance, with a core admittance beside it, whose ABCD and Thevenin are known in closed form, and refuses a table with a missing row, a word that is not a number, or no table. It also checks the switch measurement of model_mismatch: the switches of each path found in a core netlist by their nets, in either order and over several instances, and each path's resistance from known conductance pulses.

## Parameters from block runs

The benches model_agreement, model_mismatch and noise take the model's parameters from runs of the circuit at the same corner, each behind its own $SIGNOFF_HEADER and $SIGNOFF_NETLIST (benches/model_params.tcl):

| Parameter | Block run |
|---|---|
| path capacitance, gate edges, window, falling-edge offset and each gate's level | the clock-path run of model_mismatch (benches/model_mismatch.spice): the capacitance from a charge put into every path node in power-down; for every pulse of ph1 to ph6 in the last two LO periods its top level (the time-weighted median of the pulse above half its peak) and its edges at 10, 50 and 90 % of that level, averaged over the pulses. The peak would overstate the level, because the last stage's fall NMOS kicks each phase 60 to 110 mV above its top as e rises |
| itail_a_a, itail_b_a, itail_c_a | the same run: the drain currents of each pair's two devices at the power-down stop where the transconductances are read |
| r1_ohm to r6_ohm, vt_v | benches/model/switch.spice: hf_core with every phase high at the mean of the six gates' top levels and at 70 % of it, sw at 0 V |
| twoport1_hz and on | benches/model/twoport.spice: .ac of hf_match driven at rf_in and at sw in turn with the other side shorted (Y parameters), and of hf_core driven at sw with every phase low, at 13, 14, 15 and 17 f_LO + IF of the bench's f_LO and of the match bench's three (0.6, 0.7 and 0.8 GHz). benches/model_params.tcl turns the Y parameters into ABCD and puts the core's admittance across sw |
| gm_a_s, gm_b_s, gm_c_s, zload_ohm | benches/model/baseband.spice: .ac at the IF of the bias, the three pairs, the load and the next stage; each pair's gain and the load's transimpedance |

model_agreement prints the Thevenin at sw that the model takes at the RF (zth_re_ohm, zth_im_ohm, 58.2 + j25.0 Ω at tt). It then runs the conversion bench itself and compares the model's gain from its own port voltage with the conversion bench's gain_db, which is from the voltage across the port, as the specification defines conversion gain:

| Figure | Meaning |
|---|---|
| model_gain_db | the time-domain form's port_gain_td_db, the row's model figure |
| model_ideal_edges_gain_db | the frequency form's port_gain_db |
| transistor_gain_db | the conversion bench's gain_db |
| model_port_mv, transistor_port_mv | the port voltage at the RF, the model's for the bench's EMF (6.325 mV) |
| model_matched_gain_db, transistor_matched_gain_db | both gains from half the EMF, the earlier comparison |
| model_s11_9g_db, model_s11_10g5_db, model_s11_12g_db, model_s11_db | the time-domain form's S11 at the match bench's three tones, each with the model moved to that tone's f_LO (+flo), and the worst |
| gain_error_db | \|model_gain_db − transistor_gain_db\|, the row model_agreement |

The figures below come from the CI run on a clean clone of commit 8187e5f, on the shared sampling edges with the extracted core.

| Corner | Model, time-domain form | Model, ideal edges | Transistors | gain_error_db | From half the EMF, model / transistors |
|---|---|---|---|---|---|
| tt | 8.82 dB | 9.02 dB | 8.86 dB | 0.04 | 9.08 / 8.86 dB |
| slow | 10.22 dB | 9.23 dB | 7.40 dB | 2.82 | 11.34 / 8.39 dB |
| fast | 7.54 dB | 7.77 dB | 7.40 dB | 0.13 | 8.22 / 7.77 dB |

The slow corner misses the 1 dB limit. At slow the phases are high for only 11 % of the LO period and above 0.9 vdd for 5.5 % in the clock-path run, so most of each window passes with the switch below its full gate. The model's trapezoid gate and linear switch law read such a pulse about 2.8 dB high, and the cause on this clock path has not been analysed further. The note "Model agreement at the slow corner" and the attempts "Model agreement at the slow corner: attempts" give the analysis and three attempts on the earlier clock path (3.36 dB at slow in the CI run of commit b001527). On the earlier clock path the model's own port voltage followed the transistors' at slow, so the miss was in the output, not at the port.

The model's S11 is the time-domain form's, with each gate's edges as measured at 0.7 GHz and each window moved to the tone's f_LO. Beside it are the match bench's figures from the runs of commit ed9fabe (doc/input-match.md), the same circuit. `signoff sim -j 1 signoff/hamlet_fold.toml match --corner tt` on commit 633c8be gave the same three figures at tt.

| Corner | Model, 9.03 / 10.535 / 12.04 GHz | Match bench |
|---|---|---|
| tt | −20.4 / −24.7 / −25.2 dB | −29.4 / −22.4 / −22.2 dB |
| slow | −12.6 / −11.9 / −11.7 dB | −10.8 / −7.8 dB / no figure |
| fast | −14.9 / −16.4 / −17.1 dB | −19.5 / −23.0 / −26.5 dB |

The model's S11 rests on the admittance of ideal linear switches, so it is an estimate beside the match bench's; at slow it misses the capacitive port that the bench sees at 10.535 GHz.

### Mismatch samples

model_mismatch runs the model under each sample of the kit's mismatch models. signoff gives each sample a header that selects the kit's mismatch libraries and sets the sample's seed, and every ngspice run under that header draws a value for each device instance it holds. A block deck is a run of its own, so it draws other values for the same devices than the sample's analog-top run does. The bench therefore takes every figure that differs from path to path, or from pair to pair, from the sample's own run, and says in its output which figures come from block runs:

| Parameter | Taken from |
|---|---|
| gate edges, levels, windows and falling-edge offsets | the sample's own run |
| path capacitances, transconductances, tail currents | the sample's own run |
| r1_ohm to r6_ohm | the sample's own run: the drain-source conductance of every switch instance, saved during the run, summed for each path and taken on the top of each pulse in the last two LO periods (the time-weighted median above half the pulse's peak, as for the gate level), then brought to vgate_v by the model's switch law at the path's own gate level |
| vt_v | benches/model/switch.spice, a draw of its own; the threshold is one figure for all six switches |
| two-port, zload_ohm | benches/model/twoport.spice and baseband.spice, draws of their own; both are common to the six paths and the three pairs, so they scale the wanted tone and the images alike |

The extracted core renumbers its devices, so benches/model_mismatch.tcl finds the switches in $SIGNOFF_NETLIST as the sg13_lv_nmos instances of hf_core whose channel joins sw and bbN, finds the core's instance name in the analog top, and adds a .save for each to the written deck. Each sample prints switch1_ohm to switch6_ohm, their mean in the switch block (switch_block_ohm) and their pair contrast (switch_pct, as cap_pct), and hr13_db and hr17_db beside hr14_db. No row judges hr13_db or hr17_db. `signoff sim -j 1 signoff/hamlet_fold.toml model_mismatch --corner tt --samples 2` on commit 5e55da1 gave these:

| Sample | switch1_ohm to switch6_ohm | switch_block_ohm | hr14_db | hr13_db | hr17_db |
|---|---|---|---|---|---|
| tt 1 | 39.53 to 39.92 Ω | 39.66 Ω | 23.64 dB | 25.86 dB | 29.07 dB |
| tt 2 | 39.61 to 40.25 Ω | 39.60 Ω | 20.42 dB | 23.14 dB | 24.69 dB |

The own switches' mean lies within 0.8 % of the block run's, which checks the conversion to vgate_v. With every switch at the block run's mean, as before, hr14_db read 23.64 and 20.40 dB in the same samples (commit e157c73).

## Parameters used for the sweeps

The corner files in model/params/ hold the architecture plan's first-cut values, not block-run values: 50 Ω source through a 1:1 match (vth_gain 2), 50 Ω switches, 1 pF path capacitors, windows of T_LO/6 at 0.7 GHz and no skew. The slow and fast files move the capacitors and the load by the kit's ±10% MIM and rppd spread. gm is 4.5 mS at tt and slow and 4.07 mS at fast, where the plan expects a pair gain near 1. The drawn design uses smaller path capacitors (0.4 pF and the gate, note "Path capacitor too large for the 15th harmonic"), so these figures describe the plan, not the circuit, until block runs replace the files.

## Sweeps

These targets run outside CI. The figures below are from the model on commit 1d774a2.

### Harmonics

`make model-harmonics` prints |H_k| of path 1 and the port-to-output gain for k = −30 to +30 at tt, slow and fast. It writes build/model/harmonics.dat and draws doc/model_harmonics.png with `gnuplot -e "which='harmonics'; data='build/model/harmonics.dat'; output='doc/model_harmonics.png'" scripts/plot_model.gp`. scripts/need_gnuplot.sh installs gnuplot-nox with apt-get when it is missing.

| Corner | gain_db | h15 | h14 | Gain at k = −3 | k = −9 | k = −21 | k = +15 |
|---|---|---|---|---|---|---|---|
| tt | 7.952 | 0.16977 | 0.17110 | 20.14 dB | 12.22 dB | 5.08 dB | 7.95 dB |
| slow | 8.379 | 0.16252 | 0.16258 | 20.82 dB | 12.68 dB | 5.50 dB | 8.38 dB |
| fast | 6.657 | 0.17911 | 0.18197 | 18.52 dB | 10.89 dB | 3.79 dB | 6.66 dB |

![Harmonic transfer functions](model_harmonics.png)

Only k = 3 (mod 6) survives the pairs. k = +15 is the lower sideband at 15 f_LO − IF and has the full gain, as in any conversion to a real baseband.

### Rejection over the band

`make model-rejection` sweeps f_LO from 0.6 to 0.8 GHz in 25 MHz steps (RF 9.03 to 12.04 GHz), keeping each window's gap, and prints the wanted gain over the gain of each other surviving harmonic (build/model/rejection.dat, doc/model_rejection.png). The model has no RF filtering: the source is flat in frequency, so these figures are the paths and pairs alone.

| Corner | k = −3 | k = −9 | k = −21 | k = −27 |
|---|---|---|---|---|
| tt, f_LO 0.6 / 0.7 / 0.8 GHz | −11.70 / −12.19 / −12.54 dB | −4.21 / −4.27 / −4.31 dB | 2.86 / 2.88 / 2.89 dB | 5.01 / 5.04 / 5.05 dB |
| slow, worst (k = −3) | −12.01 / −12.44 / −12.75 dB | | | |
| fast, worst (k = −3) | −11.31 / −11.86 / −12.27 dB | | | |

A negative figure means the tone has more gain than the wanted one. Tones at 3 f_LO and 9 f_LO must be taken out by the match, never by the paths.

### Compression

`make model-compression` sweeps the port power from −30 to +5 dBm in 1 dB steps on the time-domain form, 1200 steps an LO period, and takes the IF by single-bin DFT over the last IF period after the paths have settled (build/model/compression.dat). Only the pairs' tanh law compresses; the switches are linear in the model. The target runs on the first-cut files, whose tails are the plan's 0.6 mA, not on block-run parameters. The parameter files that model_agreement, noise and model_mismatch write carry the tails measured in their own clock-path run (0.584 mA a pair at tt, 0.532 mA at slow), and you can sweep one of them with `vvp -n build/model/hamlet_fold_model.vvp +params=FILE +mode=compression`. The file of the tt run in the table of model_agreement above gives an input 1 dB compression point of −12.20 dBm, with 8.97 dB of gain from the matched port voltage at −30 dBm.

| Corner | Input 1 dB compression | Small-signal gain, time domain | Closed form |
|---|---|---|---|
| tt | −7.71 dBm | 7.941 dB | 7.952 dB |
| slow | −7.27 dBm | 8.369 dB | 8.379 dB |
| fast | −7.37 dBm | 6.646 dB | 6.657 dB |

## Noise figure estimate

The bench noise (benches/noise.tcl, a command bench) gives an estimate of the DSB noise figure from 1 to 100 MHz. It writes a deck behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the bias, the three pairs driven by noiseless sources at 0 V, the load and the next stage of benches/stimulus.spice, and runs .ac and .noise with the Sparse solver (the run fails when the log does not report it). The model then folds the source's thermal noise through the six-path kernel at every harmonic that lands on the IF (|k| up to 300, with a 1/k² tail), and each switch's noise through its own path. The DSB reference is the source noise on k = −15 and +15. The chain's gain from .ac scales the folded densities to the output, and the chain's own output noise comes from .noise. The kit's rppd was checked to make 4kTR of thermal noise first (note "Thermal noise of the kit's rppd").

You run it with `signoff sim signoff/hamlet_fold.toml noise --corner tt --out build/signoff/model-noise-tt`. The model's parameters come from the block runs above. The first figures below used model/params/CORNER.txt (first-cut values) on the circuit of commit 1d774a2. With the block-run parameters of the drawn circuit the estimate is 16.29 dB at tt, 15.76 dB at slow and 16.23 dB at fast, of which the passive part alone is 14.84, 14.82 and 14.41 dB, and the chain's share of the output noise 28.5, 19.4 and 34.3 % (CI run of commit b001527).

| Corner | nf_dsb_db (estimate) | Passive part alone | Chain's share of the output noise |
|---|---|---|---|
| tt | 18.61 dB | 16.54 dB | 38.0% |
| slow | 17.88 dB | 16.21 dB | 31.9% |
| fast | 19.08 dB | 16.70 dB | 42.2% |

The estimate misses the 16 dB limit at every corner. Most of it is the source's own noise at 3 f_LO and 9 f_LO, which the pairs pass with 12 dB and 4 dB more gain than the wanted harmonic, and the switches' noise, which at 50 Ω equals the source's. The model's source is flat in frequency, so the match's selectivity, which shunts the switch node at 2 GHz through its shunt coil, is left out. The estimate is therefore pessimistic on the passive side, and it uses the plan's first-cut path values rather than the drawn ones.
