# Widening the squarer's feedback switch stopped clk at the slow corner

## Cause

The feedback switch (MTN, MTP) sits at mid-rail, where a 1u pair measures 6.9 kohm at tt, 2.3 kohm at fast and 153 kohm at the slow corner. At 0.5u the switch, not RF, sets the loop resistance at the slow corner. It was widened to 4u to put RF back in charge. The loop stayed stable (phase margin 70.7 deg tt, 77.2 deg slow, 72.3 deg fast), but the clk duty changed at every corner: 44 % at tt and a clk that peaked at 0.38 V at the slow corner. The switch conducts harder on one half of the out1 swing than on the other. This nonlinearity moves the DC point of in, and with it the duty of every later stage. The extra switch capacitance on out1 adds to the error.

## Fix

The switch went back to 0.5u, and the inverter ratio was tuned with it in place. Note that the switch is part of the duty setting. Resize it only together with MP1 and MN1, and rerun the clock testbench at the slow corner.

## Runs

`make block BENCH=benches/squarer_loop.spice CORNER=tt|slow|fast` and `make block BENCH=benches/blocks/squarer_clock.spice CORNER=tt|slow`. The mid-rail resistance comes from a scratch operating-point deck of a 1u/1u transmission gate with both ends at vdd/2.
