# Squarer drew about 1 uA in power-down with the LO applied

## Cause

In power-down the LO keeps arriving through the coupling capacitor CC. The 1u clamp MCL holds the DC level of in at vdd, but it cannot hold the LO swing, so in rode between 0.74 V and 1.76 V at the fast corner (vdd 1.32 V). RF carries this swing on to fb. There it lifts the source of the feedback switch's PMOS (MTP, gate at vdd) above its gate, and the switch conducts into out1, which MN1 holds low. The cell drew 1.09 uA at ff and 85 C, against 128 nA with the LO off.

Widening MCL to 8u, 16u and 32u lowered the current to 499 nA, 326 nA and 215 nA. It also loaded in and broke the clk duty at the slow corner (squarer-duty-drift-at-slow-corner.md).

## Fix

A 1u PMOS, MFB, clamps fb to vdd while pd is high. MTP then never sees a source above its gate, and MCL stays at 1u. The cell now draws 148 nA at the fast corner with the LO applied. Most of it is the off-state leakage of MP3 and MN2, which must hold clk low and out2 high.

## Measurement hazard

MCL carries about 2.5 mA peak of LO current from vdd in power-down. Averaging i(vdd) over whole LO periods with a 1 ps step left a few hundred nA of numerical error (555 nA at 1 ps against 215 nA at 0.25 ps for the same cell). benches/blocks/squarer_pd.spice therefore runs at a 0.25 ps step.

## Runs

`make block BENCH=benches/blocks/squarer_pd.spice CORNER=fast` (pd high, 4.8 GHz LO, every internal node started at vdd/2, average over 24 LO periods from 5 ns). The first cause was found with a scratch copy of the cell that gave each PMOS group its own supply source.

## Later change

MCL and MFB were removed when the input moved to mid-rail in power-down. The note "Squarer clk duty at the slow corner and its input in power-down" describes the circuit that replaced them.
