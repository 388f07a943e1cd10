# Ring clock high time follows the LO level at the slow corner

At the slow corner (ss, 1.08 V, -40 C) and f_LO 0.7 GHz the ring divides with 0 dBm of available LO and with +6 dBm, and with no level between them. From +1 to +5 dBm the ring loses its single token, or runs with several, in the steady state, and at -1 dBm the squarer no longer gives a full-swing clk. The circuit is that of commit 594f40f. The runs at -3, 0, +3 and +6 dBm are those of `make lo-power`, and the others were run one by one with `tclsh scripts/blocksim.tcl slow benches/blocks/lo_power.spice flo=7e8 lo_dbm=N` on the same commit. The testbench (benches/blocks/lo_power.spice) releases the ring 36 ns after pd, as the sequencer would, and each run is judged by the ring check over the last 12 ring clock edges.

| Available LO | clk high time | clk_ring high time, last 12 edges | Ring check |
|---|---|---|---|
| −3 dBm | clk peaks at 14 % of vdd | | no ring clock edges |
| −1 dBm | 39.5 %, peak at 90 % of vdd | 47 to 85 % | only 4 ring clock edges |
| 0 dBm | 48.6 % | 36.5 to 37.0 % | divides |
| +1 dBm | 50.6 % | 32.8 to 33.2 % | no token |
| +2 dBm | 51.3 % | 32.3 to 32.8 % | two tokens |
| +3 dBm | 51.5 % | 31.9 to 32.3 % | three tokens |
| +4 dBm | 51.5 % | 31.9 to 32.3 % | no token |
| +5 dBm | 51.4 % | 31.9 to 32.3 % | no token |
| +6 dBm | 50.1 % | 34.0 to 34.4 % | divides |

At tt the ring divides from −8 to +6 dBm, with clk_ring high for 43 to 46 % from −6 dBm up, and at fast from −12 to +6 dBm, with clk_ring high for 47 to 60 % (datasheet, section "LO power range").

## Cause

clk_ring is the gated complement of clk. At slow the ring gate takes about 15 points off its high time, against about 6 at tt, so clk_ring is high for only 32 to 37 % of the clk period at 4.2 GHz. The high time of clk, and with it that of clk_ring, moves with the LO level, because the squarer's first inverter is driven harder around its trip point. It also drifts for several nanoseconds after pd falls, while the squarer's self-bias settles. On commit 5db0a5b, whose testbench released the ring 3 ns after pd, the ring at +3 dBm divided for 16 edges and lost its token at 8.85 ns, when clk_ring's high time had fallen to 33 %. The runs above show the same edge in the steady state: the ring divides with clk_ring high for 34 % or more and fails at 33 % or less.

The ring at slow and 4.2 GHz therefore works only inside a narrow window of ring clock high time, and a change of 1 dB in the LO level moves the ring clock out of it. Below 0 dBm the squarer's own gain at slow sets the limit, because clk no longer reaches full swing. The earlier clock sweep chose the gate's first stage (26u/16u) so that the ring clock sat inside the 40 to 60 % window that an ideal clock showed. The divide-by-3 ring's three added flip-flops and the scaled gate have moved it below that window at slow.

## Effect

A ring with no token, or with several, gives wrong phases and a dead output, while ready stays high (finding G4 of the design review). The sign-off benches release the ring 2 ns after clk starts and drive the LO at exactly 0 dBm, so no row sees this.

## Suggested fix

Re-centre the ring clock's high time at slow near 45 to 50 % with the nine flip-flops on clk_ring, by the ratio of the gate's first stage, and check slow_hot, where the high time moves by about 9 points. Then run `make lo-power` and `make clock-sweep` again, both with the ring released when the sequencer would release it. A squarer whose output duty did not depend on the LO level, for example with a duty-correcting stage after it, would widen the margin further, and more gain in the squarer at slow would lower the bottom of the range. Until then, the LO must be held at 0 dBm available within a fraction of a decibel for the macro to work at the slow corner.

## Fix

The ring gate's first stage now has a 31u PMOS against its 14u NMOS (doc/notes/ring-gate-with-the-divide-by-3-flip-flops.md), which centres clk_ring at about 48 % of the period at slow and 52 % at slow_hot once the squarer has settled at 0 dBm. With it, and with the edge drivers and steering latches of commit 111db60, the same testbench at slow and f_LO 0.7 GHz divides at 0, +1, +2, +3, +4, +5 and +6 dBm of available LO, and still fails at -1 dBm, where clk is not full swing (`tclsh scripts/blocksim.tcl slow benches/blocks/lo_power.spice flo=7e8 lo_dbm=N`, scratch copies of commit 111db60). At the slow corner you must therefore give the LO input at least 0 dBm.

## Since

The ring gate's first stage is now AC-coupled from clk and biased from its own output (commit 2315ec0), so the ring clock's high time no longer follows the squarer's. With the ring released 36 ns after pd, the same testbench at slow divides at 0, +3 and +6 dBm of available LO with clk_ring high for 50.5 to 51.8 % (note "Ring clock duty under mismatch at the slow corner"). The other levels and corners were not run again.
