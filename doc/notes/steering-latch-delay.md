# Steering latch delay and the clock supply filter

## Latch

The first steering latch was a NOR latch of 1u and 0.5u devices with two buffers. In the analog top at the slow corner, with the 100 ohm clock supply filter, s and sb changed about 600 ps after their ring output rose, so the steering arrived after e had already opened the window, and each phase pulsed to about 0.43 V in its partner's window.

The latch is now two cross-coupled inverters set and reset by 2u NMOS, which keeps the ring outputs' load at one NMOS gate for each pin. On its own at the slow corner it takes 97 ps from set to qn and 377 ps to s with a 30 fF load (a scratch deck with a creeping input, tclsh scripts/blocksim.tcl). In the analog top the steering then settles about 100 ps before e falls at slow -40 C, and earlier at the other corners. The latch's output is the slowest part of the steering, because the ring output creeps at ss and the buffers drive the series PMOS of a last stage.

## Supply filter

The edge drivers, latches and last stages draw about 2.3 mA from vdd_clk at tt, against 0.35 mA for the former phase drivers and buffers. Through the former 100 ohm filter resistor vdd_clk sat 142 mV low at slow, and no phase reached 0.9 vdd. The resistor is now about 20 ohm (rppd 30u by 2u), and vdd_clk sits 45 mV low at tt and 39 mV low at slow. The filter's pole moved from about 2 ns to about 0.4 ns, so it filters less of the supply ripple (see the supply_ripple row).
