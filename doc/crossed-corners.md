# Crossed corners

The locked corners pair slow transistors with a low supply, cold and high R and C, and fast transistors with a high supply, hot and low R and C. The specification's ranges also allow the crossings below. `make crossed-corners` runs each block's shortest testbench once at each of them and at the three locked corners, outside CI. The clock path is also swept over clk by `make clock-sweep` (doc/clock-path.md).

| Name | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast_low | ff | 1.08 V | 85 C | bcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| slow_bcs | ss | 1.08 V | -40 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |
| sf_cold | sf | 1.08 V | -40 C | typical |
| fs_cold | fs | 1.08 V | -40 C | typical |

## Results

Runs of 2026-12-20 on the circuit of commit cb47057 (`make crossed-corners`, with the phase driver block testbench run again after its last buffers were set to the core's sizes). Clock path: benches/blocks/clockgen_squarer.spice at f_LO 0.7 GHz (clk 4.2 GHz), judged by the ring check, with the high time of clk and of the ring clock. Squarer: benches/blocks/squarer_duty.spice, clk high time at 4.2 and 4.8 GHz with the stand-in load of one 8u/4u inverter. Phase driver: benches/blocks/phase_driver_gap.spice, two drivers handing over at one edge into the core's last buffers (6u/8u) and a 16u switch gate each, gap at 0.3 vdd. Squarer loop: benches/squarer_loop.spice. Baseband chain: benches/if_bandwidth.spice.

| Corner | Ring at 4.2 GHz | clk / ring clock high | Squarer duty at 4.2 / 4.8 GHz | Driver gap | Squarer loop margin | Baseband bandwidth |
|---|---|---|---|---|---|---|
| tt | divides | 49.3 / 46.8 % | 48.9 / 48.9 % | 16.0 ps | 80.7 deg | 150.8 MHz |
| slow | divides | 47.6 / 45.4 % | 44.3 / 37.8 % | 29.2 ps | 90.2 deg | 131.0 MHz |
| fast | divides | 48.7 / 48.7 % | 48.3 / 48.1 % | 13.1 ps | 86.1 deg | 178.7 MHz |
| slow_hot | divides | 44.1 / 52.2 % | 43.4 / 37.4 % | 30.9 ps | 82.9 deg | 126.0 MHz |
| fast_low | divides | 48.7 / 47.1 % | 48.3 / 47.8 % | 18.0 ps | 82.5 deg | 176.5 MHz |
| fast_cold | divides | 48.7 / 48.7 % | 48.5 / 48.4 % | 11.2 ps | 82.4 deg | 182.9 MHz |
| slow_bcs | divides | 46.0 / 48.9 % | 44.0 / 31.8 % | 28.8 ps | 91.6 deg | 177.0 MHz |
| fast_wcs | divides | 48.2 / 49.2 % | 47.8 / 47.7 % | 13.3 ps | 88.8 deg | 135.1 MHz |
| sf_cold | divides | 47.0 / 49.5 % | 45.9 / 43.4 % | 20.6 ps | 89.4 deg | 152.5 MHz |
| fs_cold | divides | 50.4 / 42.1 % | 50.8 / 51.2 % | 22.0 ps | 74.4 deg | 151.9 MHz |

Every block works at every crossed corner at f_LO 0.7 GHz, the driver's gap stays positive everywhere, and the squarer loop and the baseband bandwidth keep their limits (45 deg and 100 MHz) everywhere. What fails is margin, in the clock path:

- The ring has no margin over 4.2 GHz at slow_hot and slow_bcs (it fails at 4.4 GHz) and 5 % at slow (it fails at 4.62 GHz), from point runs on the same commit (doc/clock-path.md). On the ring gate of commit a890fc2, slow and slow_hot divide at 4.62 GHz, and slow_bcs fails there because the squarer's clk does not reach full swing (doc/clock-path.md).
- At ss the squarer's clk high time falls to 32 to 38 % at 4.8 GHz with its stand-in load, which is one reason why the ring gate does not open at 4.8 GHz there.
- At fs_cold the ring clock is high only 42.1 % of the period from a clk of 50.4 %, the largest duty change the gate makes at any corner. The ring still divides there at 5.3 GHz.

The release race at fast_cold and 5.0 GHz, which the earlier gate had, is gone: the ring divides there at the default release offset on this commit and at all eight offsets on commit 7666df3, which has the same gate (doc/clock-path.md).

The conversion, ripple and wake-up benches were not run at the crossed corners.
