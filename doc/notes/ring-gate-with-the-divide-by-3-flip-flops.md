# Ring gate with the divide-by-3 flip-flops

Three more flip-flops on clk_ring (108 um of clocked gate against 72 um) made the six-stage ring lose its token at ss, 1.08 V, 85 C and 4.4 GHz of clk. With the gate unchanged, clk_ring was high for 56 % of the period there, and stage 4 missed a 1 because q3 rose only about 80 ps before the next rising edge, too late for its n1 to fall.

A driver scaled by 1.5 alone made it worse. Its second stage, still 32u, no longer pulled drv to vdd before clkn turned again (drv peaked at 0.86 V of 1.08 V), so clk_ring never fell below 0.1 V and stayed high for 64 %. Every stage is now scaled: the first to 31u/14u, the second to 44u with a 32u NMOS over a 32u footer, and the driver to 72u/34u behind a 150u header. A driver scaled by 1.5 throughout also worked, but the gate then took 4.8 mW at tt, against 4.2 mW now.

## High time

A scratch ring of the nine flip-flops on an ideal pulse clock (35 ps edges) divided at 4.4 GHz for any high time from 40 to 60 % at both slow corners, so the gate has to keep clk_ring's high time inside that window. Three things move it:

- The squarer's clk settles over several nanoseconds after power-down ends, and its high time drifts by a few points while it does. The clock-sweep testbench judges the ring about 5 ns after the release, before it has settled. At 4.2 GHz a run 12 ns after the release gave clk_ring high for 39 % at slow and 44 % at slow_hot with a 24u first-stage PMOS, where the short run had given 45 and 53 %.
- A supply step moves it. In the analog top at slow with that gate, the 20 mV step of the ripple testbench lengthened clk's high time by 10 ps within a period and cut clk_ring's to 34 %, and the edge windows collapsed for the rest of the run (supply_ripple read 22 dB). The first stage's PMOS is now 31u, which centres clk_ring at 48 % at slow and 52 % at slow_hot at 4.2 GHz once settled, and the ripple row holds at every corner.
- The gate's rise path holds two stacks (the enable footer and the power-down header) and the fall path none, so it slows more at ss and -40 C. A 300u header or a 64u footer centred the high time as well as the first stage's ratio does, but each leaked 0.12 to 0.25 uA more in power-down at the fast corner.

## Margin at 4.4 GHz

The clock sweep (doc/clock-path.md) judges the ring in its short window. In runs 12 ns after the release (scratch copies of the sweep's testbench, commit 02d98d2), the settled squarer gives clk a high time of 42 % at slow_hot and 4.4 GHz, clk_ring is then high for 65 %, and the ring loses its token there, with either steering latch. At 4.2 GHz, the frequency of the rows, it divides at every corner once settled. So the margin of 5 % over 4.2 GHz at slow_hot holds only for the first nanoseconds after release, and it stands as a design target in the pending list. A clock whose high time does not follow the squarer's, for example a pulse generator on one edge of clk, is the fix that is left.

## Since

The first stage no longer sets the high time by its ratio. It takes clk through a capacitor and is biased from its own output, which holds clk_ring near half the period under mismatch and over the squarer's own drift (note "Ring clock duty under mismatch at the slow corner").
