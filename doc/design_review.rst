Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below keeps its failing case, its severity, the fix that was taken (or why none was) and the test or run that covers it. Findings R1 to R7 come from the review of the plan. Findings C1 to C3 come from a second reading of the plan and the specification. C1 and C3 are fixed in the wake-up bench, whose runs cover them, and C2 waits for the drawn core. Finding D4 comes from the review of the first whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The printed harmonic kernel of a switched-RC path (equation 3.11 of the thesis) leaves out the value held between windows. At 100 ohm and 1 pF it gives \|H_-15\| = 0.021 where a direct integration gives 0.170, so a model built on it would read about 18 dB low.
     - fatal
     - The real-number model will take H_eq from equation 3.7 and build H_k from the tracking window, the decay inside it and the hold between windows. The model is not built yet.
     - Open. The model's known-answer tests and the model_agreement row come with the model. Both stand in the pending list.
   * - R2
     - harmonic_rejection_14 judges every sample. A falling-edge timing spread of 1.3 ps gives an rms residual of -30 dB, and all 36 samples then pass only 13 to 20% of the time.
     - serious
     - Budget a falling-edge timing sigma (skew plus duty error times T_LO) of at most 0.85 ps at every corner, for an rms residual of -33 dB. Skew is taken at falling edges.
     - Open. The mismatch benches and the harmonic_rejection_14 row come with the model. They stand in the pending list.
   * - R3
     - With pd high at the fast corner and the clock stopped, TSPC nodes that only clk drives drift to mid-rail within a microsecond and draw crowbar current in the next gate (about 8 uA against a 2 uA limit). A bench that starts every node at a rail never sees it.
     - serious
     - clk rests low in power-down. Every TSPC stage of the ring, the synchroniser and the prescaler has a pd-driven set or reset on its output and inner nodes, the phase drivers are gated by pd, and the prescaler stops through a forced enable.
     - The powerdown bench starts every dynamic node of the clock path at vdd/2 by .ic (powerdown_current row). The planted fault that drops pd from one prescaler stage is not built yet and stands in the pending list.
   * - R4
     - A runt clk pulse or an LO gap turns 100000 into 110000 or 000000, and a plain ring keeps that state for ever. In steady-state benches a ring held out of reset by a tie cell has no reason to leave its symmetric start.
     - serious
     - The ring corrects itself through stage 1, which takes NOR(Q1..Q5). The steady-state benches release cnt_rst_n through a kit buffer from a bench edge after clk starts.
     - The phases bench starts the counter from 000000 with the reset released (phase_gap row at every corner). The wakeup bench starts from 110000. The recovery runs from 000000, 111111 and 110000 are a block testbench of the clock generator (benches/blocks/clockgen_recovery.spice), run at the fast corner. At the slow corner the ring does not run at 4.2 GHz, so phase_gap is open there.
   * - R5
     - A supply ramp with pd low leaves the sequencer's flops in a random state. A state with seq_clk stopped and ready high but bias_en low, or cnt_rst_n low, never leaves.
     - serious
     - Every output is decoded from the one done flop. bias_en, cnt_rst_n and ready are high whenever done is set, and only then is the prescaler enable low.
     - The Icarus testbench of the sequencer starts it from each of its 64 flop states with pd low and checks that it reaches done with bias_en and cnt_rst_n high, and that seq_clk never stops while an output is still low. Its reset case fails on any unknown output.
   * - R6
     - One kit reset flip-flop is 32 MOS, so the whole macro is about 520 MOS and 28 ms of CPU a timepoint. A 134 ns wake-up run at 1 ps steps then takes over an hour.
     - serious
     - The sequencer keeps six flops. The settled amplitude of the wake-up row comes from a short second run of the analog top, and the wake-up window ends 100 ns after release (C3). Bench minutes are set from measured CPU.
     - The measured CPU table in the README, with the 10 ns timing run of the whole macro and the step justification run.
   * - R7
     - The output common mode 3 I_d R_L caps the transconductor gain. At the fast corner and 85 C the gain of a pair falls near 0.7, so the plan's +3.5 dB holds only at 27 C.
     - minor
     - The gain per corner is carried in the README's results table, and the margin comes from the passive side. The path capacitor went from 1 pF to 0.4 pF and the switch from 12 um to 16 um, which raised the signal on each path capacitor from 0.58 mV to 1.71 mV for a 6.3 mV source. The pair was still pushed towards triode at the fast corner and 85 C, so its n-well moved to vdd. R_L was left alone.
     - The conversion_gain row at both temperature ends and every corner: 4.96 dB at tt and 85 C, 7.63 dB at fast and 85 C. The slow corner is open because the ring counter does not run there.
   * - C1
     - The plan did not say when the external bias reference must be valid after pd falls. A reference that settles in 200 ns leaves the tails off when ready rises, while a bench that steps the reference with pd passes.
     - serious
     - The reference must be settled 10 ns after pd falls, as the Ports table now states. The wakeup bench holds ibias at zero while pd is high and ramps it to 50 uA over those 10 ns.
     - wakeup row.
   * - C2
     - The plan drew only the path capacitors in common centroid. A linear threshold or oxide gradient across the core then gives paths n and n+3 different on-resistance and falling-edge delay, which no mismatch sample and no extraction shows.
     - serious
     - Each switch and each last buffer will be split into at least two equal halves placed point-symmetrically about one centre, with matched phase routing. This rule is in the layout plan.
     - Open until the core is drawn. The layout of hf_core stands in the pending list.
   * - C3
     - The wake-up amplitude was taken over the IF period that starts 100 ns after release. An output that is 1.5 dB low at 100 ns and recovers with a 20 ns time constant averages to 0.8 dB over that window and passes.
     - serious
     - The window is the IF period that ends 100 ns after release.
     - wakeup row.
   * - D4
     - The conversion figure was a single DFT bin over one IF period with no check that the output is a tone. At the slow corner and -40 C a ring that drops its token gave a drifting output whose leakage into the IF bin read 19.26 dB and counted as met. The wake-up figure used the same routine.
     - serious
     - The measurement refuses the IF figure, with a message naming the bins, unless the bins at 2 IF and 3 IF and the drift across the window are each at least 20 dB below the IF bin. The README's tone check section defines the drift.
     - Tests in tests/measure.test: a clean tone passes with its amplitude, and a tone on a ramp, with a strong second or third harmonic, or with a half-IF swing as the broken ring gave, fails. The conversion and wakeup rows use it. At tt and f_LO 0.8 GHz, where the ring does not divide by 6, the conversion figure is now refused.
