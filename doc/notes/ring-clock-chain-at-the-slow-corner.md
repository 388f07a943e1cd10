# Ring and its clock at the slow corner

The rebuilt clock path (lean hf_tspc, plain one-hot shift, latch-based clock gate) met its first targets at tt and fast at once, and failed at the slow corner (ss, 1.08 V, -40 C) four times in a row. Each failure had its own mechanism.

## Flip-flop too slow with the old sizes

With the old cell's sizes in the lean topology, a six-stage ring driven by an ideal clock (50 ps edges, 50 % duty) divided correctly only up to about 4.4 GHz at ss, against the 4.9 GHz that the lean flip-flop had reached in the review. The stage that misses is the one that must capture a 0: q of the previous stage falls about 125 ps after the edge, and n1 is then restored through two series PMOS devices with little overdrive at -40 C.

The fix was a search over the eleven widths at ss, 4.8 GHz with the ideal clock (scratch runs, not in the project), then a second search that required the ring to divide with the clock high for 46 % of the period as well as 50 %. The chosen sizes divide from 42 to 56 % high time at 4.8 GHz and up to 5.0 GHz at 50 %, at ss and -40 C, and up to 7 GHz at ff and 85 C. The first stage's clock PMOS was moved to vdd, so that x1 is charged in the high phase and helps n1 up when d falls late; that alone moved the ideal-clock limit of the old sizes from 4.2 to 4.4 GHz.

## Clock gate in series with the clock

The first gate was a NAND of clk and the latched enable followed by a 30u/22u driver, as the plan draws it. At ss its internal edges take about half a clock period, so it stretches or shrinks the high time instead of passing it. From the squarer it turned 55.5 % of clk into 67.8 % of ring clock, and 43.3 % into 29.1 % (benches/blocks/clockgen_squarer.spice at slow, f_LO 0.7 GHz). Re-sizing the NAND moved the ring clock between 42 and 67 % high time for a 2u change of one width, so sizing was stopped there.

The gate now passes the complement of clk through an inverter chain (a NOR with pd, an inverter and the driver) and switches the driver's header PMOS, so that no logic gate sits in the clock path. The complement is used because the squarer's clk is high for 43 to 46 % of the period at ss, and the ring wants at least as long a high phase there. The ring clock is then high for 42 to 50 % of the period at the three locked corners from f_LO 0.6 to 0.8 GHz (benches/blocks/clockgen_squarer.spice).

## First pulse after the release

With the set and reset released by the gate's latched enable, at ss the enable rose slowly into the NAND and the first ring pulse reached only part of the swing. Stage 2 then missed the token (states 100000, 100000, 110000 on the first three edges). The set and reset now let go on rel, the synchroniser's second stage, and the gate opens on run, a third stage clocked from the gate's clkb, about one clock period later.

## Operating point at ss and 85 C

At ss and 85 C the operating point failed with NaN on every node and a warning that the squarer's feedback rppd was outside its model's voltage range. The squarer input is now held by leakage alone in power-down, so the Newton start is far from the solution. The benches set a .nodeset of vdd/2 on the squarer input and feedback node, and start in power-down. A weak keeper PMOS (0.15u/2u) on the gate's latch output also produced NaN at the operating point and was removed.

## Path capacitors started floating

Started in power-down, the path capacitors keep whatever the operating point gives them, and the held ring phase connects only path 1 to the switch node. At ss and -40 C the pairs were steered hard when the ring started, the output swung to -193 mV at 8 ns and had not settled by the window, and the tone check refused the figure (drift 3.3 mV, -3.5 dB from the IF bin). The conversion and ripple benches now start the six path capacitors at the switch node's DC (0 V) by .ic, where the running ring holds them, and the slow-corner figure passed the tone check (drift -31.2 dB).

## Still open then

At ss the ring divided up to 4.4 GHz of clk from the real squarer, not the 4.62 GHz that the slow corner needs for 10 % margin. At 4.62 GHz the gate's NOR stage no longer pulled clkb below 0.16 V, its second stage never swung high, and the gate never opened. The gate, the phase taps and the squarer's clock driver were changed afterwards, as the note on the ring and its clock at 4.62 GHz at the slow corner describes.
