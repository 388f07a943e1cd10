# Clock path

The squarer turns the LO at 6 f_LO into clk. clk runs the three-stage reset synchroniser, the prescaler's gate and the ring's gate. The ring of six TSPC flip-flops runs on clk_ring, the gated complement of clk, and holds 100000 while clk_ring rests low. Each q drives the next stage and a tap of two inverters, the tap drives the phase driver, and each phase driver drives one last buffer in the core.

| Block | Cell | What sets it |
|---|---|---|
| Squarer | hf_squarer | self-biased inverter, two inverter stages, the last at 40u/14u so that out2 still swings fully at slow and 4.62 GHz |
| Synchroniser | three hf_tspc | stage 1 takes cnt_rst_n as data; stage 2 gives rel, which releases the ring's set and reset; stage 3, on the ring gate's clkb, gives run |
| Ring gate | hf_clock_gate | an inverter, a second stage whose footer is switched by the latched enable, and a driver with a header on pd; the latch is transparent while clk is high; clkb for the latch and stage 3 of the synchroniser comes from a small NOR of clk and pd |
| Ring | hf_tspc_set and five hf_tspc | plain shift, d1 = q6, no self-correction |
| Prescaler | hf_prescaler_gate and three hf_tspc | divide by 8 for seq_clk, stopped by pre_en through its own gate |
| Phase taps | two inverters on each q, from vdd_drv | 0.8u/0.4u then 2.2u/1.4u, so q carries 1.2 um instead of the driver's 11.2 um |
| Phase drivers | six hf_phase_driver | phb = not(tap and not pd); the weak NMOS stack delays the start of each phase, which is the non-overlap gap |

## Release

When cnt_rst_n rises, rel rises two clk periods later and the ring's set and reset let go while clk_ring rests low. After clk falls, run rises on clkb. The latch, which is transparent while clk is high and closes on clk itself, cannot see run until the next high phase. It then raises en_gate, the footer of the gate's second stage turns on while the first stage holds drv high, and the first clk_ring pulse is a whole pulse about one period after the set and reset let go. A lost or doubled token stays until the next pd cycle, so pd must be asserted while the LO is retuned or interrupted.

## Frequency range

`make clock-sweep` runs benches/blocks/clockgen_squarer.spice (LO from 50 ohm, real squarer, clock generator, core and match, path capacitors loaded by 0.2 pF) at each corner and each clk from 3.0 to 6.0 GHz, and judges the last 12 clk_ring edges with scripts/ring_check.tcl. The table gives the clk range over which the ring divides by 6, from `tclsh scripts/sweep.tcl frequency -jobs 3` on commit 6c46247 of 2026-12-20. Commit 7666df3 changes only the split of the taps' second inverter, which q does not see. The slow and fast_cold rows were run again on it (`-corners slow`, `-corners fast_cold`) and gave the same ranges.

| Corner | Process, supply, temperature, R and C | Divides from (lowest run) | Up to | Fails at | Margin over 4.2 GHz |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 3.0 GHz | 6.0 GHz (highest run) | none | at least 43 % |
| slow | ss, 1.08 V, -40 C, wcs | 3.0 GHz | 4.62 GHz | 4.8 GHz and up | 10 % |
| fast | ff, 1.32 V, 85 C, bcs | 3.0 GHz | 6.0 GHz (highest run) | none | at least 43 % |
| slow_hot | ss, 1.08 V, 85 C, wcs | 3.0 GHz | 4.4 GHz | 4.62 GHz and up | 5 % |
| fast_low | ff, 1.08 V, 85 C, bcs | 3.0 GHz | 6.0 GHz | none | at least 43 % |
| fast_cold | ff, 1.32 V, -40 C, bcs | 3.0 GHz | 6.0 GHz | none | at least 43 % |
| slow_bcs | ss, 1.08 V, -40 C, bcs | 3.0 GHz | 4.4 GHz | 4.62 GHz and up | 5 % |
| fast_wcs | ff, 1.32 V, 85 C, wcs | 3.0 GHz | 6.0 GHz | none | at least 43 % |
| sf_cold | sf, 1.08 V, -40 C, typical R and C | 3.0 GHz | 5.3 GHz | 5.6 GHz and up | 26 % |
| fs_cold | fs, 1.08 V, -40 C, typical R and C | 3.0 GHz | 5.6 GHz | 6.0 GHz | 33 % |

The requirement is at least 4.62 GHz at slow and at least 5.3 GHz at tt and fast, with 4.8 GHz at every corner as the goal. slow, tt and fast meet the requirement. The goal is missed at slow, slow_hot and slow_bcs. At those corners the squarer's clk falls from 45 to 47 % high time at 4.4 GHz to 42 to 45 % at 4.62 GHz and 39 to 41 % at 4.8 GHz, and the ring clock, its complement, is high for 55 % (slow) and 58 % (slow_hot) at 4.62 GHz and 62 % at slow and 4.8 GHz. On an ideal clock with 50 ps edges the ring divides at slow and 4.62 GHz only between 46 and 54 % high time (the note on the ring and its clock at 4.62 GHz at the slow corner, section Phase driver on q). Every failure in the sweep is a ring that never gets 12 clean edges. At the ss corners the gate opens late or not at all, because drv no longer swings fully (0.71 to 0.97 V peak in single runs at 4.62 and 4.8 GHz). The sweep prints clk_high_pct and ring_high_pct for each run in build/sweep/frequency.txt.

## Phase gap

The gap from the fall of one phase to the rise of the next, at 0.3 vdd, from the phases bench (`signoff sim signoff/hamlet_fold.toml phases`) on commit 7666df3, with the taps' second inverter at 2.2u/1.4u: 16.3 ps at tt, 70.6 ps at slow and 11.4 ps at fast. The split of that inverter sets the gap: at 2u/1.6u it was 29.5, 102.7 and 20.5 ps, and at 2.4u/1.2u 2.6 ps at tt. Without taps, on the same gate, it was 14.1 ps at tt (benches/phases.spice as a block testbench).

## Release at every offset

`make clock-release` runs the same testbench with cnt_rst_n released at eight offsets, one eighth of a clk period apart, from a whole number of clk periods after the start. The clk edges sit at a fixed phase of the LO, so the eight offsets cover the whole clk period in steps of 26 to 30 ps and include releases inside the low phase, near the falling edge and just before a rising edge, though not at a chosen distance from one. Each run is judged by the ring check over the last 12 clk_ring edges. Runs of `tclsh scripts/sweep.tcl release -jobs 2 -corners "tt slow fast fast_cold"` on commit 7666df3:

| Corner | f_LO 0.7 GHz | f_LO 0.8 GHz |
|---|---|---|
| tt | one token at all 8 offsets | one token at all 8 offsets |
| slow | one token at all 8 offsets | two clk_ring edges at every offset: the ring does not reach 4.8 GHz (see Frequency range) |
| fast | one token at all 8 offsets | one token at all 8 offsets |
| fast_cold | one token at all 8 offsets | one token at all 8 offsets |

At fast_cold and clk 5.0 GHz (f_LO 0.833 GHz), where the old gate let two tokens run, the same eight offsets were run one by one with `tclsh scripts/blocksim.tcl fast_cold benches/blocks/clockgen_squarer.spice flo=8.33333e+08 offset=...` on commit 7666df3, and each holds one token. The other crossed corners were not run with release offsets.
