# Clock path

The squarer turns the LO at 6 f_LO into clk. clk runs the three-stage reset synchroniser, the prescaler's gate and the ring's gate. The ring of six TSPC flip-flops runs on clk_ring, the gated complement of clk, and holds 100000 while clk_ring rests low. Each q drives the next stage and its phase driver, and each phase driver drives one last buffer in the core.

| Block | Cell | What sets it |
|---|---|---|
| Squarer | hf_squarer | self-biased inverter, two inverter stages; clk high 48 to 50 % of the period at tt and fast and 46 to 51 % at slow, for clk from 3.6 to 4.8 GHz (4.4 GHz at slow) |
| Synchroniser | three hf_tspc | stage 1 takes cnt_rst_n as data; stage 2 gives rel, which releases the ring's set and reset; stage 3, on the ring gate's clkb, gives run |
| Ring gate | hf_clock_gate | NOR of clk and pd, an inverter and a driver whose header PMOS is the gate; its latch is transparent only while the driver holds clk_ring low |
| Ring | hf_tspc_set and five hf_tspc | plain shift, d1 = q6, no self-correction |
| Prescaler | hf_prescaler_gate and three hf_tspc | divide by 8 for seq_clk, stopped by pre_en through its own gate |
| Phase drivers | six hf_phase_driver | phb = not(q and not pd); the weak NMOS stack delays the start of each phase, which is the non-overlap gap |

## Release

When cnt_rst_n rises, rel rises two clk periods later and the ring's set and reset let go while clk_ring rests low. Half a period later run rises on the gate's clkb, the gate's latch passes it while the driver holds clk_ring low, and the first clk_ring pulse is a whole pulse about one period after the set and reset let go. A lost or doubled token stays until the next pd cycle, so pd must be asserted while the LO is retuned or interrupted.

## Frequency range

`make clock-sweep` runs benches/blocks/clockgen_squarer.spice (LO from 50 ohm, real squarer, clock generator, core and match, path capacitors loaded by 0.2 pF) at each corner and each clk from 3.0 to 6.0 GHz, and judges the last 12 clk_ring edges with scripts/ring_check.tcl. The table gives the clk range over which the ring divides by 6, from runs on commit 2c95be4 of 2026-12-20, which carries the clock path as it stands (the phase driver stack was 1.4u there; it is 1.45u now).

| Corner | Process, supply, temperature, R and C | Divides from (lowest run) | Up to | Fails at | Margin over 4.2 GHz |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 3.0 GHz | 6.0 GHz (highest run) | none | at least 43 % |
| slow | ss, 1.08 V, -40 C, wcs | 3.0 GHz | 4.4 GHz | 4.62 GHz and up | 5 % |
| fast | ff, 1.32 V, 85 C, bcs | 3.0 GHz | 6.0 GHz (highest run) | none | at least 43 % |
| slow_hot | ss, 1.08 V, 85 C, wcs | 3.0 GHz | 4.2 GHz | 4.4 GHz and up | none |
| fast_low | ff, 1.08 V, 85 C, bcs | 3.0 GHz | 6.0 GHz | none | at least 43 % |
| fast_cold | ff, 1.32 V, -40 C, bcs | 3.0 GHz | 4.8 GHz, then 5.3 to 6.0 GHz | 5.0 GHz | 14 % |
| slow_bcs | ss, 1.08 V, -40 C, bcs | 3.0 GHz | 4.2 GHz | 4.4 GHz and up | none |
| fast_wcs | ff, 1.32 V, 85 C, wcs | 3.0 GHz | 6.0 GHz | none | at least 43 % |
| sf_cold | sf, 1.08 V, -40 C, typical R and C | 3.0 GHz | 4.8 GHz | 5.0 GHz and up | 14 % |
| fs_cold | fs, 1.08 V, -40 C, typical R and C | 3.0 GHz | 5.3 GHz | 5.6 GHz and up | 26 % |

The requirement was at least 4.62 GHz at slow and at least 5.3 GHz at tt and fast, with 4.8 GHz at every corner as the goal. tt and fast meet it. slow, slow_hot and slow_bcs do not: they divide at 4.2 GHz, where the rows are taken, with 5 % or no margin. fast_cold fails at 5.0 GHz alone and divides again at 5.3 GHz. A probe of that run (2026-12-20, circuit of commit 3b41a44) shows a release fault, not a speed limit: the first clk_ring interval after the gate opens is 0.14 ns of the 0.2 ns period, so stage 2 takes the token while stage 1 keeps it, and the ring runs 110000 from then on. The gate's latch lets run through too close to the driver's rising edge at that corner and frequency, which is the race of finding E2; it is open and stands in the pending list. The attempts at the slow corner are in doc/attempts/ring-counter-slow-corner.md.

## Phase gap

The gap from the fall of one phase to the rise of the next, at 0.3 vdd, from benches/phases.spice run as a block testbench (`make block`) on commit ea3bd17 with the stack at 1.45u: 11.0 ps at tt, 8.8 ps at fast, 8.6 ps at fast_cold and 67.0 ps at slow. With 1.5u the gap was 8.3 ps at tt, 7.0 ps at fast, 59.4 ps at slow and 41.1 ps at slow_hot; with 1.6u it was 3.4 ps at tt.

## Release at every offset

`make clock-release` runs the same testbench with cnt_rst_n released at eight offsets, one eighth of a clk period apart, from a whole number of clk periods after the start. The clk edges sit at a fixed phase of the LO, so the eight offsets cover the whole clk period in steps of 26 to 30 ps and include releases inside the low phase, near the falling edge and just before a rising edge, though not at a chosen distance from one. Each run is judged by the ring check over the last 12 clk_ring edges. Runs of 2026-12-20 on the circuit of commit 3b41a44, at tt, slow and fast:

| Corner | f_LO 0.7 GHz | f_LO 0.8 GHz |
|---|---|---|
| tt | one token at all 8 offsets | one token at all 8 offsets |
| slow | one token at all 8 offsets | no clk_ring edge at any offset: the gate does not open at 4.8 GHz (see Frequency range) |
| fast | one token at all 8 offsets | one token at all 8 offsets |

The crossed corners were not run with release offsets.
