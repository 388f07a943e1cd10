# Ring gate with the divide-by-3 flip-flops

Three more flip-flops on clk_ring (108 um of clocked gate against 72 um) made the six-stage ring lose its token at ss, 1.08 V, 85 C and 4.4 GHz of clk. With the gate unchanged, clk_ring was high for 56 % of the period there, and stage 4 missed a 1 because q3 rose only about 80 ps before the next rising edge, too late for its n1 to fall.

A driver scaled by 1.5 alone made it worse. Its second stage, still 32u, no longer pulled drv to vdd before clkn turned again (drv peaked at 0.86 V of 1.08 V), so clk_ring never fell below 0.1 V and stayed high for 64 %.

The fix scales every stage of the gate: the first stage to 26u/16u, the second to 56u with a 40u NMOS over a 40u footer, and the driver to 88u/40u behind a 180u header. A scratch ring of the nine flip-flops on an ideal pulse clock (35 ps edges) divided at 4.4 GHz for any high time from 40 to 60 % at both slow corners, so the gate only has to keep its edges sharp and its high time inside that window. It now gives 42 % at slow and 52 % at slow_hot, and the ring divides at 4.4 GHz at both (doc/clock-path.md).

The high time still moves by about 9 points between -40 and 85 C at ss, because the squarer's clk changes its own high time (46 against 43 %) and the gate's rise and fall paths slow differently. A first stage with a 16u or 12u PMOS cut the high time to 25 to 36 % at slow and runted the clock, so that ratio must not move without the sweep.
