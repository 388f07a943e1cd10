# Squarer clk duty drifted and lost swing at the slow corner

## Cause

At ss, 1.08 V and -40 C each inverter stage of hf_squarer takes 40 to 50 ps, close to half of the 208 ps clk period at 4.8 GHz. The chain then passes on any rise and fall mismatch as a duty error, and the error grows from stage to stage. The first cut had a 3u/6u first inverter behind a 12u power-gate PMOS. With 90 fF on clk, clk swung only between 0 V and 0.38 V at the slow corner, while tt and fast looked healthy. Adding the estimated wire loads (3 fF on in, 2 fF on out1, 4 fF on out2) to a version that had just passed moved the slow-corner duty to 60 % with clk_low at 0.23 V.

## Fix

The power gate MH was widened to 80u (8x MP1), so it no longer shifts the first inverter's trip point. The first inverter was raised to MP1 = 10u and MN1 = 6u. The P/N ratio of 10/6 was picked from a sweep of MN1 (5u, 6u, 7u). Those gave a clk duty of 55.4 %, 51.0 % and 48.2 % at the slow corner.

The node in must stay lightly loaded. Widening the power-down clamp MCL from 1u to 16u and 32u moved the slow-corner duty to 59 % and 72 %, so MCL stays at 1u (see squarer-powerdown-current-with-lo.md for how the clamp leakage was solved instead).

## Runs

`make block BENCH=benches/blocks/squarer_clock.spice CORNER=slow` (4.8 GHz, 90 fF, pd released at 1 ns). The final cell gives clk from -0.011 V to 1.075 V and a duty of 50.3 %. Swept copies of the cell in scratch decks held full swing at the slow corner over 60 to 100 fF and 3.6 to 5.0 GHz.
