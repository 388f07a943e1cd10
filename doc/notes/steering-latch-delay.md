# Steering latch delay and the clock supply filter

## Latch

Latch p is set by q(p-1) and reset by q(p+2). Its outputs must change after e_p has ended the window before and before e_p opens the next one, and at the slow corner the edge path from the clk edge to e takes about 375 ps, longer than a clk period. The ring output that sets the latch comes about 130 ps after its edge and creeps to the rail.

The first steering latch was a NOR latch of 1u and 0.5u devices with two buffers. In the analog top at the slow corner, with the 100 ohm clock supply filter, s and sb changed about 600 ps after their ring output rose, after e had already opened the window, and each phase pulsed to about 0.43 V in its partner's window.

A cross-coupled latch set and reset by 2u NMOS, with two buffers on each output, took 377 ps from set to its slower output on its own at slow (a scratch deck with a creeping input, tclsh scripts/blocksim.tcl). In the analog top the steering then settled only about 100 ps before e fell at slow, and one of twelve mismatch samples at slow opened a phase late (model_mismatch, schematic, commit ee69125: ph4 fell once in the last two LO periods).

The latch now has 3u set and reset devices against 1.5u PMOS, and each output is one NAND with not pd straight from a latch node, so no edge passes more than three transitions. On its own it takes at most 296 ps at slow (278 ps with 4u devices, which loaded each ring output with 2 um more). Each ring output carries 6 um of latch gate.

## Supply filter

The edge drivers, latches and last stages draw about 2.3 mA from vdd_clk at tt, against 0.35 mA for the former phase drivers and buffers. Through the former 100 ohm filter resistor vdd_clk sat 142 mV low at slow, and no phase reached 0.9 vdd. The resistor is now about 20 ohm (rppd 30u by 2u), and vdd_clk sits 45 mV low at tt and 39 mV low at slow. The filter's pole moved from about 2 ns to about 0.4 ns, so it filters less of the supply ripple (see the supply_ripple row).
