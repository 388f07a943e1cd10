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

The steady-state benches take a 1 ps output grid and a 2.5 ps maximum step. At tt and f_LO 0.7 GHz the conversion gain was 7.849 dB with the 2.5 ps step and 7.887 dB with a 1 ps step (benches/cpu/conversion_1ps.spice), a difference of 0.04 dB for 2.0 times the CPU. Both runs had a 2.6 pF differential load capacitor, before it went to 5.4 pF.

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

The run on cb47057 is over the 30-minute aim by 2 minutes, because a crossed-corner sweep on two cores ran beside it for about 10 minutes. The run on a93a5d1, with nothing beside it, is inside the aim. The wake-up bench (65.3 CPU minutes for three corners) sets the floor, and model_mismatch added 34.4 CPU minutes.
