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

Runs of 2026-12-20 on the circuit of commit 3b41a44. Clock path: benches/blocks/clockgen_squarer.spice at f_LO 0.7 GHz (clk 4.2 GHz), judged by the ring check, with the high time of clk and of the ring clock. Squarer: benches/blocks/squarer_duty.spice, clk high time at 4.2 and 4.8 GHz with the stand-in load of one 8u/4u inverter. Squarer loop: benches/squarer_loop.spice. Baseband chain: benches/if_bandwidth.spice.

| Corner | Ring at 4.2 GHz | clk / ring clock high | Squarer duty at 4.2 / 4.8 GHz | Squarer loop margin | Baseband bandwidth |
|---|---|---|---|---|---|
| tt | divides | 49.2 / 47.3 % | 48.9 / 48.9 % | 80.7 deg | 150.8 MHz |
| slow | divides | 47.9 / 45.6 % | 44.3 / 37.8 % | 90.2 deg | 131.0 MHz |
| fast | divides | 48.6 / 49.7 % | 48.3 / 48.1 % | 86.1 deg | 178.7 MHz |
| slow_hot | divides | 44.5 / 55.3 % | 43.4 / 37.4 % | 82.9 deg | 126.0 MHz |
| fast_low | divides | 48.6 / 48.7 % | 48.3 / 47.8 % | 82.5 deg | 176.5 MHz |
| fast_cold | divides | 48.6 / 49.4 % | 48.5 / 48.4 % | 82.4 deg | 182.9 MHz |
| slow_bcs | divides | 46.5 / 49.3 % | 44.0 / 31.8 % | 91.6 deg | 177.0 MHz |
| fast_wcs | divides | 48.0 / 50.2 % | 47.8 / 47.7 % | 88.8 deg | 135.1 MHz |
| sf_cold | divides | 48.6 / 49.0 % | 45.9 / 43.4 % | 89.4 deg | 152.5 MHz |
| fs_cold | divides | 50.8 / 40.9 % | 50.8 / 51.2 % | 74.4 deg | 151.9 MHz |

Every block works at every crossed corner at f_LO 0.7 GHz, and the squarer loop and the baseband bandwidth keep their limits (45 deg and 100 MHz) everywhere. What fails is margin, in the clock path:

- The ring has no margin over 4.2 GHz at slow_hot and slow_bcs (it fails at 4.4 GHz) and 5 % at slow. This is the miss recorded as clock_margin_slow in the pending list.
- At ss the squarer's clk high time falls to 32 to 38 % at 4.8 GHz with its stand-in load, which is one reason why the ring gate does not open at 4.8 GHz there.
- fast_cold divides up to 4.8 GHz and from 5.3 GHz up, but not at 5.0 GHz, where the first ring clock interval after the gate opens is short and two tokens run (doc/clock-path.md). It is listed as clock_fast_cold_5ghz in the pending list.
- At fs_cold the ring clock is high only 40.9 % of the period from a clk of 50.8 %, the largest duty change the gate makes at any corner. The ring still divides there up to 5.3 GHz.

The conversion, ripple and wake-up benches were not run at the crossed corners.

The clock path was changed after these runs (commit 6c46247: the gate's enable on a footer, taps between q and the phase drivers, a 40u/14u squarer clock driver). Its clock sweep on that commit divides up to 4.4 GHz at slow_hot and slow_bcs, 4.62 GHz at slow, 5.3 GHz at sf_cold, 5.6 GHz at fs_cold and 6.0 GHz at fast_cold, with no gap at 5.0 GHz. The table above was not run again.
