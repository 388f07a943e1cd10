# Clock path

The squarer turns the LO at 6 f_LO into clk. clk runs the three-stage reset synchroniser, the prescaler's gate and the ring gate. Two one-hot rings of TSPC flip-flops run on clk_ring, the gated complement of clk, and are held at 100000 and 100 while clk_ring rests low. The six-stage ring only steers. The three-stage ring times the sampling edges, because its output w_p is high for the windows of phase p and phase p+3, and one edge driver turns it into e_p for both. The last stage of phase p in the core is NOR(e_p, sb_p) and that of phase p+3 is NOR(e_p, s_p), so the fall of a phase passes one device of its own, the NOR's fall NMOS.

| Block | Cell | What sets it |
|---|---|---|
| Squarer | hf_squarer | self-biased inverter, two inverter stages, the last at 56u/20u |
| Synchroniser | three hf_tspc | stage 1 takes cnt_rst_n as data; stage 2 gives rel, which releases both rings' set and reset; stage 3, on the ring gate's clkb, gives run |
| Ring gate | hf_clock_gate | an inverter that takes clk through a capacitor and is biased from its own output, so that its output is high for close to half the period whatever the clk high time; a second stage whose footer is switched by the latched enable; a driver with a header on pd; the latch is transparent while clk is high; clkb for the latch and stage 3 of the synchroniser comes from a small NOR of clk and pd |
| Six-stage ring | hf_tspc_set and five hf_tspc | plain shift, d1 = q6, no self-correction; each q drives the next stage and the set or reset pin of two steering latches |
| Three-stage ring | hf_tspc_set and two hf_tspc | plain shift, d1 = w3; each w drives the next stage and one edge driver |
| Steering latches | three hf_steer, from vdd_drv | latch p is set by q(p-1) and reset by q(p+2), with no reset of its own; s_p and sb_p are buffered, and both are forced high in power-down |
| Edge drivers | three hf_edge_driver, from vdd_drv | three inverters from w_p to e_p, the last 40u/6.5u; its weak NMOS opens each window late, which is the gap between phases; pd forces e_p high |
| Prescaler | hf_prescaler_gate and three hf_tspc | divide by 8 for seq_clk, stopped by pre_en through its own gate |

## Clock load of the divide-by-3 ring

The divide-by-3 ring that times the sampling edges runs on clk_ring beside the six-stage ring, so clk_ring carries the clock pins of nine flip-flops (108 um of gate against 72 um). Before any other cell changed, the three flip-flops were added with a 5 fF load on each output in place of the edge drivers, and the ring gate's second stage and driver were scaled for the load. `make clock-sweep` then ran on commit e157c73 with these changes uncommitted (the circuit of the next commit), from the real squarer:

| Corner | Divides up to | Fails from | clk_ring high time at 4.4 GHz |
|---|---|---|---|
| tt | 6.0 GHz | none run | 43.5 % |
| slow | 4.4 GHz | 4.62 GHz | 42.2 % |
| fast | 6.0 GHz | none run | 46.9 % |
| slow_hot | 4.4 GHz | 4.62 GHz | 52.0 % |
| fast_low | 6.0 GHz | none run | 44.4 % |
| fast_cold | 6.0 GHz | none run | 46.8 % |
| slow_bcs | 4.2 GHz | 4.4 GHz | |
| fast_wcs | 6.0 GHz | none run | 47.3 % |
| sf_cold | 5.0 GHz | 5.3 GHz | 47.1 % |
| fs_cold | 4.8 GHz | 5.0 GHz | 34.7 % |

So the ring divides at 4.4 GHz at slow and at ss, 1.08 V, 85 C, which the added load required. slow_bcs keeps its earlier limit of 4.2 GHz, and fs_cold lost one step (4.8 against 5.3 GHz).

Scaling the driver alone did not do it. With the original gate the ring at slow_hot lost its token at 4.4 GHz (clk_ring high for 56 %), and a 1.5 times larger driver behind the original 32u second-stage PMOS left drv at 0.86 V, so clk_ring never fell below 0.1 V and was high for 64 %. The driver now has 88u/40u behind a 180u header, the second stage 56u/40u with a 40u footer, and the first stage 26u/16u. The first stage's ratio sets the high time, and it moves by about 9 points from slow to slow_hot, so it was chosen to sit inside the window that an ideal clock showed (a scratch ring of the nine flip-flops on a pulse source with 35 ps edges divided at every high time from 40 to 60 % at both corners). The sweep's testbench now stops 5 ns rather than 2.5 ns after the release, because at slow_hot the squarer reaches full swing only about 6.5 ns after power-down ends, and the earlier window held only 9 ring edges of the 12 that the check needs.

## Release

When cnt_rst_n rises, rel rises two clk periods later and the ring's set and reset let go while clk_ring rests low. After clk falls, run rises on clkb. The latch, which is transparent while clk is high and closes on clk itself, cannot see run until the next high phase. It then raises en_gate, the footer of the gate's second stage turns on while the first stage holds drv high, and the first clk_ring pulse is a whole pulse about one period after the set and reset let go. A lost or doubled token stays until the next pd cycle, so pd must be asserted while the LO is retuned or interrupted.

## Frequency range

`make clock-sweep` runs benches/blocks/clockgen_squarer.spice (LO from 50 ohm, real squarer, clock generator, core and match, path capacitors loaded by 0.2 pF) at each corner and each clk from 3.0 to 6.0 GHz, and judges the last 12 clk_ring edges with scripts/ring_check.tcl. On the shared sampling edges with the ring gate's 31u first stage (the circuit of commit c60a151) the sweep ran seven corners before it was stopped, and fast_wcs, sf_cold and fs_cold were not run:

| Corner | Process, supply, temperature, R and C | Divides up to | Fails from |
|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 6.0 GHz | none run |
| slow | ss, 1.08 V, -40 C, wcs | 4.4 GHz | 4.62 GHz |
| fast | ff, 1.32 V, 85 C, bcs | 6.0 GHz | none run |
| slow_hot | ss, 1.08 V, 85 C, wcs | 4.2 GHz | 4.4 GHz |
| fast_low | ff, 1.08 V, 85 C, bcs | 6.0 GHz | none run |
| fast_cold | ff, 1.32 V, -40 C, bcs | 6.0 GHz | none run |
| slow_bcs | ss, 1.08 V, -40 C, bcs | 4.2 GHz | 4.4 GHz |

The requirement is at least 4.62 GHz at slow and at least 5.3 GHz at tt and fast, with 4.8 GHz at every corner as the goal. Since commit a890fc2 the ring gate's driver pulls down with 36u and its bias resistor is 1.3 kohm (note "Ring tokens lost under centred supply ripple at the slow corners"). Single runs of the sweep's testbench on that commit (`tclsh scripts/blocksim.tcl CORNER benches/blocks/clockgen_squarer.spice flo=F`, judged by `tclsh scripts/ring_check.tcl`) gave:

| Corner | 4.4 GHz | 4.62 GHz | 4.8 GHz | 5.3 GHz |
|---|---|---|---|---|
| slow | divides | divides | clk peaks at 0.87 V, the gate never opens | |
| slow_hot | divides | divides (1) | | |
| slow_bcs | divides | clk peaks at 0.89 V, the gate never opens | | |
| tt | | | | divides |
| fast | | | | divides |

(1) The ring moved its token one stage on each of the 10 edges after the first, but the window held 11 edges, one fewer than the check needs; a copy of the testbench that stops 8 ns rather than 5 ns after the release divides by 6.

So the slow corner now meets 4.62 GHz, and at slow_bcs from 4.62 GHz and at slow at 4.8 GHz the squarer's clk does not reach full swing, which the gate cannot mend. The other corners were not run again on this gate.

The sweep before the shared sampling edges, on commit 6c46247, divided up to 4.62 GHz at slow, 4.4 GHz at slow_hot and slow_bcs, 5.3 GHz at sf_cold, 5.6 GHz at fs_cold and 6.0 GHz at every other corner.

## Phase gap

The gap from the fall of one phase to the rise of the next, at 0.3 vdd, from the phases bench in the CI run of commit 8187e5f (drawn core, shared sampling edges): 21.7 ps at tt, 44.2 ps at slow and 18.6 ps at fast. The edge driver's weak last NMOS opens each window late and sets it. The design target of 5 to 20 ps at tt is missed by 1.7 ps on the drawn core and stands in the pending list (gap_target_tt). On the earlier clock path the phase driver's stack set the gap, 13.1 ps at tt, 44.6 ps at slow and 12.2 ps at fast (CI run of commit cb47057).

## Release at every offset

`make clock-release` runs the same testbench with cnt_rst_n released at eight offsets, one eighth of a clk period apart, from a whole number of clk periods after the start. The clk edges sit at a fixed phase of the LO, so the eight offsets cover the whole clk period in steps of 26 to 30 ps and include releases inside the low phase, near the falling edge and just before a rising edge, though not at a chosen distance from one. Each run is judged by the ring check over the last 12 clk_ring edges. Runs of `tclsh scripts/sweep.tcl release -jobs 2 -corners "tt slow fast fast_cold"` on commit 7666df3, whose gate and synchroniser are those of the committed circuit (its squarer driver was 40u/14u and its phase drivers hung on taps); the release runs were not repeated on the committed circuit:

| Corner | f_LO 0.7 GHz | f_LO 0.8 GHz |
|---|---|---|
| tt | one token at all 8 offsets | one token at all 8 offsets |
| slow | one token at all 8 offsets | two clk_ring edges at every offset: the ring does not reach 4.8 GHz (see Frequency range) |
| fast | one token at all 8 offsets | one token at all 8 offsets |
| fast_cold | one token at all 8 offsets | one token at all 8 offsets |

At fast_cold and clk 5.0 GHz (f_LO 0.833 GHz), where the old gate let two tokens run, the same eight offsets were run one by one with `tclsh scripts/blocksim.tcl fast_cold benches/blocks/clockgen_squarer.spice flo=8.33333e+08 offset=...` on commit 7666df3, and each holds one token. The other crossed corners were not run with release offsets.
