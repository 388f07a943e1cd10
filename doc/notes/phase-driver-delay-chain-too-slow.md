# Phase driver delay chain ate most of the phase

## Cause

The first hf_phase_driver formed phb = not(q and delayed q) from an input inverter, a NOR with pd, a second inverter, a NOR and an output inverter (14 devices). At tt every stage took 30 to 67 ps, so the buffered phase started 282 ps after q rose and ended 134 ps after q fell. The gap between adjacent phases was 137 ps at tt (84 ps at fast) out of a 238 ps slot at f_LO = 0.7 GHz, and at the slow corner the phase never reached 0.3 vdd.

## Fix

The driver is now one skewed NAND of q and not(pd) plus a small pd inverter (6 devices). The phase ends one gate after q falls, through MPQ (3u). It starts late because the NMOS stack is weak. The stack width sets the gap. In the gap testbench, 2u gave -5.7 ps (overlap) at tt, 1.5u gave 9.4 ps at fast, and 1.25u gave 73.6 ps at the slow corner. 1.4u was chosen and gives 18.0 ps at tt, 50.8 ps at slow and 13.3 ps at fast.

## Runs

`make block BENCH=benches/blocks/phase_driver_gap.spice CORNER=tt|slow|fast` (two drivers, q from kit sg13g2_inv_2 gates, 8u/4u last buffer and a 12u switch gate on each phase, gap at 0.3 vdd in the second LO period).
