# Simulation cost

ngspice runs one thread a run, and `signoff run` spreads the runs over the machine's cores. All figures are CPU seconds of ngspice's own analysis time, read from each run's log, and come from the sign-off run of 2026-12-19 unless a row says otherwise.

## Cost per timepoint

| Circuit | MOS | Run | Timepoints | CPU | Per timepoint |
|---|---|---|---|---|---|
| whole macro (hamlet_fold) | 623 | benches/cpu/macro_10ns.spice, tt, 10 ns at 1 ps | 10017 | 275.7 s | 27.5 ms |
| analog top (hamlet_fold_analog) | 349 | benches/cpu/conversion_1ps.spice, tt, 43.6 ns at 1 ps | 43585 | 681.1 s | 15.6 ms |
| analog top | 349 | conversion bench, tt, f_LO 0.7 GHz, 2.5 ps maximum step | 18496 | 339.4 s | 18.4 ms |

About 45 us per MOS and timepoint, close to the 54 us that the plan assumed. The transistor count is 349 for the analog top (the clock generator alone is 302) and 274 for the sequencer.

## Step

The steady-state benches take a 1 ps output grid and a 2.5 ps maximum step. At tt and f_LO 0.7 GHz the conversion gain was 7.849 dB with the 2.5 ps step and 7.887 dB with a 1 ps step (benches/cpu/conversion_1ps.spice), a difference of 0.04 dB for 2.0 times the CPU. Both runs had a 2.6 pF differential load capacitor, before it went to 5.4 pF. Neither run was repeated on the later clock paths.

## Per bench

| Bench | Run | CPU |
|---|---|---|
| conversion | tt f_LO 0.6 / 0.7 / 0.8 GHz | 354 / 339 / 335 s |
| conversion | tt -40 C / 85 C | 369 / 331 s |
| conversion | slow -40 C / 85 C | 313 / 308 s |
| conversion | fast -40 C / 85 C | 407 / 402 s |
| wakeup | tt, 105 ns whole macro + 44 ns analog top | 1268 + 369 s |
| wakeup | slow | 1163 + 336 s |
| wakeup | fast | 1284 + 391 s |
| ripple | tt / slow / fast, two 35 ns runs each | 256 / 211 / 274 s |
| powerdown | fast, 30 ns, trapezoidal | 417 s |
| phases | tt / slow / fast | 79 / 62 / 64 s |
| squarer_loop | tt / slow / fast, .ac | under 1 s |

Since that run the conversion window opens 20 ns after the counter release instead of 12 ns, so every conversion run, and the settled run of the wake-up bench, simulates 51.6 ns instead of 43.6 ns at f_LO 0.7 GHz. That cost has not been timed in a sign-off run yet.

The sum is 155.6 CPU minutes. The sign-off run took 34.4 minutes of wall time on 8 cores (user time 161.6 minutes), over the 30-minute aim. The wake-up bench set that floor, because its two runs went one after the other (about 27 minutes). They now run side by side.

## CI

| Run | Commit | Wall time | Verdicts |
|---|---|---|---|
| clean clone, empty HOME, 8 cores | 84ede21 | 1387 s | SIGNOFF OPEN |
| clean clone, empty HOME, 8 cores, with model_mismatch (36 samples) and the drawn core | cb47057 | 1920 s (32.0 min), of which 1670 s in the macro's spec check | SIGNOFF OPEN (macro), SIGNOFF PASS (hf_core) |
| the same, nothing else running | a93a5d1 (documents only since cb47057) | 1528 s (25.5 min), of which 1297 s in the macro's spec check | SIGNOFF OPEN (macro), SIGNOFF PASS (hf_core), the same figures |
| clean clone with the model, sequencer, flow, match and noise benches and four planted faults, two helpers' simulations beside it | 43d9f94 | 3279 s (54.7 min) | SIGNOFF FAIL (macro: the logic fault's bench printed the testbench's stop line, and the buffer fault had no pending row), SIGNOFF PASS (hf_core) |
| the same after those two were mended, nothing else running | b001527 | 2927 s (48.8 min), of which 1724 s in the spec check and 1146 s in the faults | SIGNOFF OPEN (macro), SIGNOFF PASS (hf_core) |
| the same, nothing else running | 87066e9 (documents and the pending list's reasons only since b001527) | 2734 s (45.6 min), of which 1656 s in the spec check and 1023 s in the faults | SIGNOFF OPEN (macro), SIGNOFF PASS (hf_core), the same figures |

The run on cb47057 is over the 30-minute aim by 2 minutes, because a crossed-corner sweep on two cores ran beside it for about 10 minutes. The run on a93a5d1, with nothing beside it, is inside the aim. The wake-up bench (65.3 CPU minutes for three corners) sets the floor, and model_mismatch added 34.4 CPU minutes.

## With the model, the sequencer and the stretch benches

The CI run on a clean clone of commit b001527, with nothing else running, adds the benches of the model, the sequencer and the stretch rows and two planted faults. The table gives ngspice's transient analysis time summed over each bench's runs. The block runs of the model (an operating point and two .ac runs a sample) print no analysis time; each takes a few seconds, most of it loading the models. The model itself takes about 6 s of Icarus a run (two transients of 2 IF periods at 1200 steps a LO period).

| Bench | Runs | CPU |
|---|---|---|
| conversion | 9 | 40.8 min |
| wakeup | 3 × 2 | 64.7 min |
| model_mismatch | 36 samples, each with its block runs and the model | 28.9 min of transient |
| model_agreement | 3, each a clock-path run, the block runs, the model and a conversion run | 17.2 min |
| match | 3 × 3 tones | 27.9 min |
| noise | 3, each a clock-path run, the block runs, .noise and the model | 2.6 min of transient |
| ripple | 3 × 2 | 10.8 min |
| powerdown | 1 | 5.7 min |
| phases | 3 | 3.5 min |
| sequencer, flow | 1 each, no corner | about 2 s of Icarus; the flow about 75 s of wall time on up to 4 cores |

The run took 2927 s (48.8 minutes) of wall time on 8 cores with nothing beside it, well inside the 120-minute limit but over the 30-minute aim. The macro's spec check took 1724 s and its faults 1146 s, almost all of that the planted fault on harmonic_rejection_14, which reruns model_mismatch for its 36 samples. The earlier CI run on commit 43d9f94 took 3279 s, with two helpers' simulations beside it. To come back inside the aim, the fault on harmonic_rejection_14 could be judged on fewer samples once its row is met, and the match bench's three tones could share one run.


## On the shared sampling edges

The CI run on a clean clone of commit 8187e5f, on 8 cores, with the self-biased ring gate. ngspice's analysis time, summed over each bench's runs of the macro's spec check (a run of a command bench counts each ngspice run it starts). Between 8 and 14 ngspice runs went at once on the 8 cores, so each figure is higher than a quiet run's:

| Bench | ngspice runs | CPU | Longest run |
|---|---|---|---|
| conversion | 9 | 137.3 min | 18.0 min |
| wakeup | 6 | 135.9 min | 34.8 min |
| model_mismatch | 36 | 110.0 min | 3.7 min |
| match | 9 | 89.6 min | 11.6 min |
| model_agreement | 6 | 48.3 min | 14.4 min |
| ripple | 3 | 28.1 min | 12.4 min |
| phases | 3 | 11.5 min | 4.1 min |
| powerdown | 1 | 9.4 min | 9.4 min |
| noise | 3 | 8.0 min | 3.2 min |

The sum is 578 CPU minutes. The spec check took 4254 s, the faults 432 s, and the whole run 4863 s (81.0 min) of wall time, over the 30-minute aim and the 52 to 60 minutes that the plan projected, inside the 120-minute limit. Mismatch runs of a planted-fault copy on two to four cores ran beside it for its first 38 minutes, so the figure is high by some minutes. The previous submission, commit c60a151, did not finish inside 7200 s in CI, for three reasons that this run removes:

- model_mismatch took its edges 12 LO periods after the release, about 190 s of CPU a sample at slow. It now takes them after 6, about 2 to 3 minutes a sample on a loaded machine.
- The fault on harmonic_rejection_14 reran the 36 samples with `-j 2`, because signoff gives each of the macro's three faults two cores, so it would have taken about 54 minutes. It now runs with `signoff run --release` only (the pending list says why).
- The match bench ran its three tones one after another, and it is dispatched late, after the rows of the specification that come before it. It now runs them side by side, and model_agreement runs its conversion bench beside its clock-path run.

signoff dispatches the runs in the order of the specification's rows, so the wake-up bench's three whole-macro runs start after the conversion, phase, mismatch and ripple runs and set the end of the spec check. The longest of them took 35 minutes of CPU.

## With the ring gate's 36u pull-down

The CI run on a clean clone of commit a890fc2, on 8 cores, exited 0 after 2475 s (41.3 min) of wall time: 2232 s in the macro's spec check and 182 s in its faults. `time` gave 238.6 minutes of user CPU for the whole of `.ci/run`. The ripple bench now also runs at ss, 1.08 V and 85 C for the row ripple_one_token_hot. For most of its time, three `signoff sim` runs of the ripple bench (`make ripple-data`, each with its 85 C run) and ten block runs of the clock path ran beside it, so the wall time is high by some minutes. The per-bench CPU was not summed for this run.

The CI run on a clean clone of commit 38d65bc, which adds the planted fault on ripple_one_token, ran with nothing beside it: exit 0 after 2334 s (38.9 min), 1710 s in the macro's spec check and 568 s in its three faults, whose ripple runs of the new fault take most of that. `time` gave 229.4 minutes of user CPU.
