# Falling-edge budget: attempts

Finding R2 of the design review allows a falling-edge timing sigma of 0.85 ps at every corner, and harmonic_rejection_14 needs hr14_db of at least 25 dB in each of the 12 samples at tt, slow and fast. On commit cadf8e8 the sigma is 2.95 ps at tt and the row is missed. The attempts below cut the phase driver's and the ring flip-flop's share by splitting the devices on the falling edge into separate instances and by a longer channel in the driver. None of them meets the budget, so the circuit is left as committed and the rows stay on the pending list.

## How the figures were taken

Every attempt ran `signoff sim signoff/hamlet_fold.toml model_mismatch --corner tt --samples 12` (seeds 1 to 12) and `tclsh scripts/mismatch_budget.tcl` on its run folder. The stage columns are the pooled sigma of each stage's delay (ring flip-flop from the clk_ring edge to the fall of q, phase driver from there to the rise of phb, last buffer from there to the fall of ph at 0.3 vdd), as the section One run of the Mismatch document defines them. The attempts were run on uncommitted copies of commit cadf8e8 with the cells changed as listed.

Note that the kit draws the offsets of the instances in netlist order, so every added instance changes the draw of every device after it. capacitor_mismatch moved from 0.241 % to between 0.137 and 0.177 % and transconductor_mismatch from 0.621 % to between 0.474 and 0.539 % although those cells were not touched. Each attempt is therefore a new set of 12 samples, the pooled stage figures carry about 10 % of sampling error, and hr14_db of one sample cannot be compared across attempts.

## Attempts at tt

| Attempt | What was changed | Falling edge | Ring flip-flop | Phase driver | Last buffer | Rising edge | hr14_db, 12 samples | Samples below 25 dB | Run |
|---|---|---|---|---|---|---|---|---|---|
| 0 | none (commit cadf8e8) | 2.95 ps | 1.25 ps | 2.25 ps | 0.40 ps | 3.08 ps | 18.1 to 40.3 dB | 7 | build/signoff/edge0 |
| 1 | phase driver: MAP as four 0.5u instances, MAN as two 0.5u, MBP as three 2u, MBN as four 0.75u, MPQ as four 4u, MNQ as two 3.5u; every length 0.13u, every total width as before | 2.28 ps | 1.25 ps | 1.91 ps | 0.35 ps | 2.93 ps | 17.8 to 38.3 dB | 8 | build/signoff/edge1 |
| 2 | attempt 1, and in hf_tspc and hf_tspc_set the devices on the fall of q split the same way: MN3 and MN2 as two 1.2u instances each, MP4 as four 0.8u, MN6 as four 0.65u | 2.13 ps | 0.94 ps | 1.65 ps | 0.37 ps | 2.30 ps | 18.0 to 36.1 dB | 2 | build/signoff/edge2 |
| 3 | attempt 2 with MBN at l=0.2u as four 1.15u instances (4.6u in all) and MNP at 24u as two instances, to take back the gap without loading qd | 1.72 ps | 0.94 ps | 1.18 ps | 0.37 ps | 3.39 ps | 19.7 to 32.5 dB | 3 | build/signoff/edge3 |

phase_skew (the row's own sigma of 12 pair contrasts) was 2.25, 2.16, 2.21 and 2.06 ps, and phase_duty 0.286, 0.227, 0.197 and 0.235 %.

Splitting takes 15 % (attempt 1) to 27 % (attempt 2) off the phase driver's share and a quarter off the flip-flop's. The longer channel of MBN takes another 0.5 ps off the driver, but its larger gate loads qa, the input inverter's 1u pull-down then lowers qa late, and the phase gap at tt grows to 24.1 ps, over the 20 ps that finding D7 allows (`signoff sim ... phases --corner tt`, build/signoff/edge3_phases_tt). Attempt 3 is therefore not a candidate.

## The candidate: attempt 2

Attempt 2 keeps the tap on q at 3u of gate and every device's total width and length, so the nominal circuit moves only by the narrow-width behaviour of the split devices. Its rows, each run with `signoff sim` on the changed copy:

| Row | Corner | Attempt 2 | Committed circuit | Run |
|---|---|---|---|---|
| phase_gap | tt | 8.7 ps | 13.1 ps | a2_phases_tt |
| phase_gap | slow | 31.1 ps | 44.6 ps | a2_phases_slow |
| phase_gap | fast | 11.4 ps | 12.2 ps | a2_phases_fast |
| conversion_gain | slow, 85 C | 3.92 dB | 3.77 dB | a2_conv_slow85 (f_LO 0.7 GHz only) |
| conversion_gain | tt, 27 C | 8.55 dB | 8.49 dB | a2_conv_tt |
| conversion_gain | tt, -40 C | 10.21 dB | 10.15 dB | a2_conv_tt |
| conversion_gain | tt, 85 C | 6.88 dB | 6.83 dB | a2_conv_tt |
| active_power | tt, 27 C | 10.20 mW | 10.19 mW | a2_conv_tt |
| powerdown_current | fast | 1.56 uA | 1.57 uA | a2_pd_fast |
| harmonic_rejection_14 | slow | no value: sample 3 failed | every sample ran | a2_mm_slow |
| harmonic_rejection_14 | fast | met: 25.4 to 39.7 dB in all 12 samples | not run here | a2_mm_fast |

The committed circuit's figures are those of the README's gain and row tables and the clock path document's phase gap (both from the CI run of commit cb47057). The run folders are build/signoff/NAME in the changed copy.

The ring at slow with clk at 4.4 GHz from the real squarer still divides by 6, and at 4.62 GHz it fails with only 3 clk_ring edges, as the committed circuit fails there (`tclsh scripts/blocksim.tcl slow benches/blocks/clockgen_squarer.spice flo=7.33333e+08` and flo=7.7e+08, judged by scripts/ring_check.tcl). The other corners were not swept.

At fast the falling-edge sigma is 1.23 ps (ring flip-flop 0.62, phase driver 0.98, last buffer 0.23 ps), against 2.18 ps on the committed circuit, with phase_skew 1.21 ps and phase_duty 0.118 %.

At slow the 11 samples that ran give a falling-edge sigma of 5.80 ps (ring flip-flop 1.26, phase driver 4.64, last buffer 0.89 ps), against 6.18 ps on the committed circuit. In sample 3 the ring holds two tokens: q1 and q2 each stay high for two clk_ring periods (q1 from 9.92 to 10.42 ns, q2 from 10.16 to 10.66 ns), so the bench stops with "ph1 fall is not one clk_ring period from its edge" and the four stretch rows and hr14_db get no value at slow. The committed circuit ran every sample at slow in CI, but its draws differ from these (see above), so this run does not show whether the split flip-flop or the draw caused the double token. It is a lost row all the same, so attempt 2 is not committed.

## Why the budget is out of reach this way

A scratch testbench (not committed) of the phase driver alone (a pulse on q with 40 ps edges, the core's last buffer and 12 fF of wire on phb, 32 copies under the tt mismatch models, seeds 1 and 2) gives a falling-edge delay from q to phb of 123 ps at tt, in three stages of about 39, 48 and 36 ps. Its sigma was 1.76 ps on the committed driver and 1.1 to 1.3 ps for the same sizes split into four or eight instances. Eight instances did no better than four, because each narrower instance adds its own 4 nm width offset. The sigma follows the delay, and the delay is set by the 3u tap, which the ring's margin at slow does not allow to grow. Widening MBN to 4u or 5u (with MBP at 4u to 6u) brought the sigma to 0.8 to 1.2 ps there, but it moved the falling edge earlier by 3 to 14 ps and the rising edge later by 5 to 35 ps, which widens the gap by 9 to 49 ps against the 11 ps that attempt 2 leaves below 20 ps at tt. A wider MNP took back only about 5 ps. None of those sizings was run on the whole circuit.

With the flip-flop at about 0.95 ps after splitting, the flip-flop alone exceeds 0.85 ps. Meeting finding R2 needs a falling edge that passes fewer devices after one shared clock edge, as the note on falling-edge timing over the budget of finding R2 says, not a resizing of the present chain.
