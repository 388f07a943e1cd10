Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below keeps its failing case, its severity, the fix that was taken (or why none was) and the test or run that covers it. Findings R1 to R7 come from the review of the plan. Findings C1 to C3 come from a second reading of the plan and the specification. C1 and C3 are fixed in the wake-up bench, whose runs cover them, and C2 in the drawn core. Findings D1 to D7 come from the review of the first whole circuit, and E1 to E4 from the review of the plan's changes after it. Findings F1 to F5 come from the review of the macro with its model, logic and datasheet, G1 to G4 from the review of the change to shared sampling edges, and H1 from the ripple bench once its ripple was centred on the supply. Figures named "the CI run" below come from the CI run on a clean clone of commit 8187e5f.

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
     - The real-number model (model/hamlet_fold_model.sv) takes H_eq from equation 3.7 and builds H_k from the tracking window, the decay inside it and the hold between windows. Equation 3.11 as printed is not used.
     - Closed. The known-answer tests run in CI (`make test`): \|H_-15\| = 0.16977, 0.13455, 0.12335 and 0.0096224, and \|H_-14\| = 0.17110, each within 1 % of the integration's figure and within 0.1 % of the model's own direct integration (document "Real-number model"). The model_agreement row compares the model's port-voltage gain with the conversion bench from block-run parameters: 0.04 dB at tt and 0.13 dB at fast, and 2.82 dB at slow in the CI run, where the phases are high for only about 11 % of the LO period. The slow figure stands in the pending list.
   * - R2
     - harmonic_rejection_14 judges every sample. A falling-edge timing spread of 1.3 ps gives an rms residual of -30 dB, and all 36 samples then pass only 13 to 20% of the time.
     - serious
     - Budget a falling-edge timing sigma (skew plus duty error times T_LO) of at most 0.85 ps at every corner, for an rms residual of -33 dB. Skew is taken at falling edges.
     - Closed. With shared sampling edges (F1) the pair contrast, the only timing that reaches the image, has a sigma of 0.15, 0.25 and 0.12 ps at tt, slow and fast in the CI run (model_mismatch, 12 fixed-seed samples at each corner), and harmonic_rejection_14 holds in all 36 samples (at least 35.5 dB). The earlier clock path gave a falling-edge sigma of 2.95, 6.18 and 2.18 ps, and its attempts are recorded in the attempts "Falling-edge budget: attempts".
   * - R3
     - With pd high at the fast corner and the clock stopped, TSPC nodes that only clk drives drift to mid-rail within a microsecond and draw crowbar current in the next gate (about 8 uA against a 2 uA limit). A bench that starts every node at a rail never sees it.
     - serious
     - clk rests low in power-down. Every TSPC stage rests with its clock low, where n1 and n2 are driven, and a set or reset device holds qb. The ring's set and reset come from the synchroniser, which pd resets. The prescaler's reset comes from pd and from its gate's latched enable, and the synchroniser's third stage and the latches run from a clock held low by pd. The phase drivers are gated by pd.
     - The powerdown bench starts every dynamic node of the clock path at vdd/2 by .ic (powerdown_current row). The planted fault tests/faults/prescaler_pd.patch drops the reset of the third prescaler stage and must fail powerdown_current.
   * - R4
     - A runt clk pulse or an LO gap turns 100000 into 110000 or 000000, and a plain ring keeps that state for ever. In steady-state benches a ring held out of reset by a tie cell has no reason to leave its symmetric start.
     - serious
     - The self-correcting stage was dropped with the lean ring (D1), because at the slow corner the flip-flop alone uses the whole period and any gate in the loop comes off that margin. Recovery from a lost or doubled token is a pd cycle, and the datasheet will ask for pd while the LO is retuned or interrupted (E4). The steady-state benches release cnt_rst_n through a kit buffer from a bench edge after clk starts.
     - The phases bench sets the counter to 000000 by .ic; the reset in power-down overwrites it with 100000, which is the behaviour under test (D5). The wakeup bench starts from 110000 in the same way. No recovery run exists, because the design claims no recovery.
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
     - The conversion_gain row at both temperature ends and every corner, and the README's gain table with the transconductors' share from block runs with bench phases (1.045 at tt, 0.869 at fast and 85 C, 0.994 at slow and 85 C). The row missed at slow and 85 C (1.65 dB) for the phase driver's slow sampling edge, not for the transconductors; with the driver's PMOS at 8u it reads 4.81 dB there (`signoff sim` of conversion at slow, commit f419fb3).
   * - C1
     - The plan did not say when the external bias reference must be valid after pd falls. A reference that settles in 200 ns leaves the tails off when ready rises, while a bench that steps the reference with pd passes.
     - serious
     - The reference must be settled 10 ns after pd falls, as the Ports table now states. The wakeup bench holds ibias at zero while pd is high and ramps it to 50 uA over those 10 ns.
     - wakeup row.
   * - C2
     - The plan drew only the path capacitors in common centroid. A linear threshold or oxide gradient across the core then gives paths n and n+3 different on-resistance and falling-edge delay, which no mismatch sample and no extraction shows.
     - serious
     - Each switch and each last buffer is drawn as two equal halves placed point-symmetrically about the core's one centre, and every ph tie between the halves has the same length on the same layers (layout/hf_core.tcl).
     - LVS of hf_core in its own configuration (signoff/hf_core.toml), and every bench of the macro on the extracted core. A gradient is not simulated: the extraction carries no process gradient, so the symmetry is checked by construction in the script, not by a figure.
   * - C3
     - The wake-up amplitude was taken over the IF period that starts 100 ns after release. An output that is 1.5 dB low at 100 ns and recovers with a 20 ns time constant averages to 0.8 dB over that window and passes.
     - serious
     - The window is the IF period that ends 100 ns after release.
     - wakeup row.
   * - D1
     - The six-stage ring did not divide by 6 with clk at 4.2 GHz at the slow corner nor at 4.8 GHz at tt. Each flip-flop had three NMOS in series in its n1 pull-down, each q carried about 15 um of gate, and the correction added a one-period path through two inverters.
     - fatal
     - hf_tspc is the classic nine devices and an output inverter, with one reset device on qb (hf_tspc_set has a set device instead), resized at ss, 4.8 GHz with an ideal clock. The ring is a plain shift held at 100000 while its own clock rests low. Its clock is the gated complement of clk from hf_clock_gate, because the squarer's clk is high for less than half the period at the slow corner. The note "Ring and its clock at the slow corner" records the four failures met on the way.
     - make clock-sweep (benches/blocks/clockgen_squarer.spice from the real squarer, ring check by scripts/ring_check.tcl) at every locked and crossed corner, recorded in doc/clock-path.md. The ring divides from 3.0 to 6.0 GHz at tt and fast and from 3.0 to 4.4 GHz at slow, so the slow corner misses its 4.62 GHz margin; that miss stands in the pending list. The rows at the slow corner run in CI.
   * - D2
     - The 5.4 pF capacitor across the outputs put the differential -3 dB point at 50 to 75 MHz, 5.6 to 6.9 dB down at 100 MHz, while the noise row integrates to 100 MHz.
     - serious
     - The load has a second real pole: 280 ohm with 0.2 pF to vss and 0.75 pF across at the drains, then 400 ohm in series with each output and 0.55 pF across the outputs.
     - if_bandwidth row of the project's own configuration (benches/if_bandwidth.spice, .ac of hf_bias, three hf_gm and hf_load with the next stage), at least 100 MHz at every corner.
   * - D3
     - In power-down the squarer input was clamped to vdd while the LO still arrived through the coupling capacitor, so it swung to 1.77 V at the fast corner.
     - serious
     - The clamp is gone. In power-down the input is held near mid-rail by a leakage divider, a small NMOS holds it at -40 C, and two switched capacitors cut the LO swing to about 0.5 V pp. A pull-down holds out1 low, so clk stays low.
     - squarer_input_range row of the project's own configuration, from the powerdown bench: the smaller margin of the input's peak and trough to the rails, at least 0 mV, at the fast corner. The block testbenches squarer_pd and squarer_pd_level cover tt, slow and ss at 85 C.
   * - D4
     - The conversion figure was a single DFT bin over one IF period with no check that the output is a tone. At the slow corner and -40 C a ring that drops its token gave a drifting output whose leakage into the IF bin read 19.26 dB and counted as met. The wake-up figure used the same routine.
     - serious
     - The measurement refuses the IF figure, with a message naming the bins, unless the bins at 2 IF and 3 IF and the drift across the window are each at least 20 dB below the IF bin. The README's tone check section defines the drift.
     - Tests in tests/measure.test: a clean tone passes with its amplitude, and a tone on a ramp, with a strong second or third harmonic, or with a half-IF swing as the broken ring gave, fails. The conversion and wakeup rows use it. At tt and f_LO 0.8 GHz, where the ring does not divide by 6, the conversion figure is now refused.
   * - D5
     - The wake-up bench set the counter to 110000 by .ic, but pd's reset clears it at once, so the row starts from the reset state, while the review table said it started from 110000.
     - minor
     - The table now says what the bench does: the non-one-hot start is overwritten by the reset in power-down, which is the behaviour under test.
     - This table (R4).
   * - D6
     - The layout plan gave 0.125 pF units where the schematic holds 0.1 pF.
     - minor
     - The core is drawn with what the schematic holds, 24 units of 8.16 um (0.1 pF) in one common-centroid array that interleaves path n with path n+3.
     - LVS of hf_core (signoff/hf_core.toml) and its planted layout fault.
   * - D7
     - The phase gap was 39 ps at tt and 23 ps at fast, about a sixth of the 238 ps on-time at 0.7 GHz, and every picosecond of it is lost window.
     - minor
     - With the lean ring's faster q edges the gap is set by the phase driver's stack against its sampling-edge PMOS. At 3.2u and 8u it is 14.3 ps at tt, 8.1 ps at fast and 52.7 ps at slow (`signoff sim` of phases, commit f419fb3). The gap at slow turned out to cost little: the gain loss there came from the slow rise of phb through the former 3u PMOS, which is the switch's falling edge (note "Conversion gain at the slow corner: the sampling edge, not the gap").
     - phase_gap row at every corner. The block runs of the phases deck are recorded in doc/clock-path.md.
   * - E1
     - Set and reset devices in parallel fought a running clock: from clk start to the release, about 150 high phases pass with the ring held.
     - fatal
     - The ring has its own clock from a gate that rests low until the release, so its set and reset fight nothing. The synchroniser's first stage takes the release as its data, so its reset agrees with its data. The prescaler has its own latch-based gate, and its reset comes from the gate's latched enable, which falls only while the prescaler clock rests low.
     - The rows that need running phases at every corner, the powerdown row, and make clock-release, which releases the counter at eight offsets from a clk edge at f_LO 0.7 and 0.8 GHz and checks one token.
   * - E2
     - rel came from a TSPC stage whose clk-to-q lands near the falling clk edge at the slow corner, so set and reset could let go at different times and leave qb mid-rail.
     - fatal
     - The ring's set and reset let go on rel. The gate opens on run, a third synchroniser stage clocked from the gate's own clock, about one period later, and the gate's latch is transparent only while its driver holds the ring clock low. The first ring edge is a whole pulse on a ring whose set and reset let go a period before.
     - make clock-release, as for E1. The race was still open at ff, 1.32 V, -40 C and 5.0 GHz of clk, where the header of the gate's driver switched on the latched enable through 120 um of gate and the first ring pulse came out 45 ps wide, so two tokens ran. The enable now switches the footer of the gate's second stage, the header is on pd alone, the latch closes on clk, and clkb for the latch and the third synchroniser stage comes from a small NOR of clk and pd. At fast_cold and 5.0 GHz one token runs at all eight release offsets (block testbench, commit 7666df3, same gate and synchroniser as the committed circuit) and at the default offset on the committed circuit (commit cb47057).
   * - E3
     - A single load pole just above the band leaves about 1.6 mV pp of supply ripple, because most of the supply's effect on the 3 f_LO feedthrough is a phase shift of the clock chain.
     - serious
     - The biggest source turned out to be the transconductor pairs' n-well, which was on vdd: every supply edge moved the common source through body effect. The n-well now comes from vdd through about 65 kohm with 1 pF to vss. The phase drivers and last buffers run from vdd through a 98 ohm, 20 pF filter (hf_supply_filter). The load has its second pole (D2). Half-size dummy switches were tried and made the ripple worse, so they are not in the design.
     - supply_ripple row at every corner and if_bandwidth row.
   * - E4
     - With no self-correction, an LO gap while pd is low leaves the ring at 000000 or with two tokens, the output is dead and ready stays high.
     - minor
     - No checker is built. The datasheet will ask for pd while the LO is retuned or interrupted.
     - None; the datasheet is not written yet and stands in the pending list.
   * - F1
     - harmonic_rejection_14 missed in 22 of 36 samples, because each phase's falling edge passed its own flip-flop, three driver stages and last buffer (falling-edge sigma 2.95, 6.18 and 2.18 ps at tt, slow and fast against 0.85 ps), while only the difference between phase n and phase n+3 reaches the image.
     - serious
     - Shared sampling edges. A divide-by-3 ring on clk_ring times each pair's edges through one edge driver, the six-stage ring steers each window to phase p or p+3 through a latch, and the core's last stage is NOR(e_p, sb_p) for phase p and NOR(e_p, s_p) for phase p+3, so the fall NMOS (two point-symmetric halves) is the only device of its own on a phase's sampling edge.
     - model_mismatch prints the pair contrast (skew_ps) with the shares of the divide-by-3 flip-flop, the edge driver and the last stage. In the CI run its sigma is 0.15, 0.25 and 0.12 ps at tt, slow and fast, inside the 0.85 ps budget, with the last stage's share the largest (0.17, 0.28 and 0.13 ps rms). harmonic_rejection_14 holds in all 36 samples: 41.2 to 58.5 dB at tt, 35.5 to 57.9 dB at slow and 42.8 to 60.3 dB at fast. The model tests in `make test` check that a skew common to path n and path n+3 leaves the image cancelled and that the same skew on one path gives the small-angle figure.
   * - F2
     - At the slow corner the phases were triangular: each rose over about 200 ps and reached its top 44 ps before the fall, so the model read 3.36 dB above the transistors and S11 was -7.8 dB at 10.5 GHz.
     - serious
     - Each last stage is a NOR with its two series PMOS at 8u. The PMOS on s or sb sits next to the phase, because the other order let the node between them dump charge onto the partner phase (note "Order of the last stage's series PMOS"). The gap between adjacent phases comes from the edge driver's weak last NMOS, which lets e fall late.
     - The phase_top row of the project's own configuration (time above 0.9 vdd, at least 50 ps, about the time constant of 80 ohm of switch and source into the 0.6 pF path, because the model takes each switch at its full-gate resistance) holds at 133.7, 79.5 and 153.7 ps at tt, slow and fast in the CI run. The gap is 21.7, 44.2 and 18.6 ps, so the design target of 5 to 20 ps at tt is missed by 1.7 ps on the drawn core and stands in the pending list. model_agreement is 0.04 and 0.13 dB at tt and fast and 2.82 dB at slow, where the phases are high for only about 11 % of the LO period, and S11 at slow is -8.5 dB at 10.5 GHz; both stand in the pending list.
   * - F3
     - model_agreement compared gains referred to half the source EMF, not to the port voltage that the specification's conversion gain uses, so the input mismatch (1.3 dB at slow) was never predicted.
     - moderate
     - The model takes the match's two-port from an AC block run of the match alone and the core's input current from its own paths, predicts the port voltage, and gives the conversion gain as the specification defines it, and S11 with it.
     - model_agreement is judged on the port-voltage gain at every corner. The model's S11 is printed beside the match bench's (-22.7 against -20.2 dB at tt; -10.7 against no whole-band figure at slow; -15.6 against -20.5 dB at fast in the CI run). The model tests include a through connection and a series resistor with a known divider.
   * - F4
     - model_mismatch gave every switch the mean on-resistance of block decks drawn under another sample, and the compression law kept a 0.6 mA tail default that no block run measured.
     - minor
     - Each sample's six switch resistances and three tail currents come from its own run at the moment the gm stages are read. The switch threshold, the two-port and the load still come from block runs of their own draw, common to the six paths, and the bench says so in its output.
     - model_mismatch prints switch1_ohm to switch6_ohm and the tails in each sample's model file.
   * - F5
     - As a new user: with PDK_ROOT on a missing folder the build stopped with a bare make error, the main command was silent for about 18 minutes and took every core, the README held its results before its commands, and the datasheet gave the counter release at 46 ns where its plot showed 36 ns and had no LO input impedance or power range.
     - minor
     - make stops at once with a message that names PDK_ROOT and the kit; `make conversion` prints a line as each run ends and takes JOBS for the number of parallel runs; the README gives what the IP is, its block diagram and its results, then its commands; the datasheet is corrected and gives the LO input's impedance and power range and the ibias compliance.
     - tests/kit.test runs the build with PDK_ROOT on a folder named nokit and checks the message.
   * - G1
     - The divide-by-3 ring puts 36 um more clocked gate on clk_ring, and the ring at ss, 1.08 V and 85 C divided at 4.2 GHz and failed at 4.4 GHz.
     - serious
     - The three flip-flops were added first with a 5 fF load each, and the ring gate's second stage and driver were scaled for them. Under mismatch at slow the ratioed gate then turned the squarer's spread of clk high time (43 to 54 %) into 40 to 80 % at clk_ring, and the ring lost its token in two samples. The gate's first stage now takes clk through a 216 fF capacitor and is biased from its own output, so clk_ring holds near half the period whatever the clk high time, and its later stages have equal edges (note "Ring clock duty under mismatch at the slow corner").
     - make clock-sweep from the real squarer with the added flip-flops (document "Clock path", section "Clock load of the divide-by-3 ring") divided at 4.4 GHz at slow and at ss, 1.08 V, 85 C. With the self-biased gate the same testbench divides at 4.4 GHz at slow and slow_hot, with clk_ring high for 51.7 and 51.9 % (`tclsh scripts/blocksim.tcl CORNER benches/blocks/clockgen_squarer.spice flo=7.33e8` on commit b71d888), and the rows at slow run in CI: harmonic_rejection_14 gives a figure in every sample there. The sweep of the slow corners on commit 6818e3c divides at 4.4 GHz and fails from 4.62 GHz at slow, slow_hot and slow_bcs. The other corners were not swept again on this gate.
   * - G2
     - The change adds 60 to 110 MOS to the analog top, 18 to 32 % more per timepoint, and CI was projected at 52 to 60 minutes.
     - moderate
     - The fall NMOS is two halves. The mismatch bench takes its edges 14 ns in rather than 20, the match bench runs its three tones side by side and model_agreement runs its conversion bench beside its clock path, and the fault on harmonic_rejection_14 runs with --release only while that row misses without it.
     - The document "Simulation cost" gives the CPU of every bench and the CI wall time.
   * - G3
     - A reset on the steering latches would fight the ring outputs that hold them through pd and the hold, and draw tens of uA at the fast corner.
     - moderate
     - The steering latches have no reset. Each is set or reset by its ring output at least one clk period before its first window, and pd forces s and sb high.
     - powerdown_current holds at 1.77 uA at the fast corner in the CI run, and the phases bench starts from the release.
   * - G4
     - A lost token in the six-stage ring freezes the latches, so three phases run twice per LO period and three never, the output is dead and ready stays high.
     - minor
     - No checker is built. The datasheet asks for pd while the LO is retuned or interrupted.
     - None, because no checker is built.
   * - H1
     - Ripple centred on 1.08 V at ss: a falling edge lengthens clk_ring's high phase, the 24u pull-down leaves a shallow low phase, the rings lose their tokens.
     - fatal
     - Pull-down 36u, bias resistor 1.3 kohm.
     - ripple_one_token rows; planted fault ring_gate_weak_pulldown.
