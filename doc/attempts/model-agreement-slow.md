# Model agreement at the slow corner: attempts

model_agreement compares the real-number model's conversion gain with the conversion bench's, both from the matched port voltage, at f_LO 0.7 GHz. The model takes every parameter from block runs at the same corner (benches/model_agreement.tcl). It agrees within 0.4 dB at tt and fast but reads more than 3 dB high at the slow corner, against the 1 dB limit.

| Attempt | What was changed | gain_error_db, tt / slow / fast | Run |
|---|---|---|---|
| 1 | Frequency form of the model (the plan's H_k, ideal edges), a resistive Thevenin source (the real part of the match's impedance at sw at the RF, every switch off), switch resistance at the full gate level, window at 50 % of the gate | 0.79 / 3.60 / 0.99 | `signoff sim signoff/hamlet_fold.toml model_agreement --corner C`, figure model_ideal_edges_gain_db against transistor_gain_db, commit f9edb97 |
| 2 | Time-domain form with each gate a trapezoid (10 to 90 % rise and fall times, width and falling-edge offset at 50 % from the clock-path run) and a switch conductance linear in the gate above a threshold taken from the switch at two gate levels (committed) | 0.36 / 3.36 / 0.33 | same runs, figure gain_error_db |
| 3 | Attempt 2 with a reactive source: the match alone as a series R and L at the RF (28.9 + j35.1 ohm at slow, 31.3 + j34.8 ohm at tt) and the core's own 146 fF on sw, the coil current and the switch node stepped with the paths (8 steps in each of the model's 1.19 ps steps) | 0.63 at tt, 2.69 at slow; hr14 at slow fell to 21.0 dB without mismatch | the model in a working copy on parameter files from the runs of attempt 2 and two AC runs of the match and the core on the extracted netlist of those runs; not committed |

Attempt 3 was not kept. It moved tt away from the transistors, took 45 s a run in Icarus against 6 s, and its image response at slow does not follow the transistors'.

The cause is analysed in doc/notes/model-agreement-at-the-slow-corner.md. The row stays on the pending list with its best figure, 3.36 dB at slow (attempt 2).
