# Ring counter at 4.8 GHz

## Seen

In the sign-off run of 2026-12-19, band_gain at tt read 9.80 dB at f_LO 0.6 GHz, 6.99 dB at 0.7 GHz and -0.07 dB at 0.8 GHz. benches/blocks/clockgen_in_top_08.spice (the analog top at tt with the LO at 4.8 GHz) showed the ring holding several tokens instead of one.

## Cause

The ring's clk-to-q is about 130 ps at tt (q rising, measured at 4.2 GHz in benches/blocks/clockgen_in_top.spice). At 4.8 GHz that leaves about 78 ps of the 208 ps period for the next stage's first stage to pull n1 down through its three-high NMOS stack, and it misses. Each q drives about 15 um of gate (the next stage, the phase driver and the correction inverter or its dummy), which accounts for much of the clk-to-q.

## Fix

None yet. Three sizing attempts at 4.8 GHz are recorded in doc/attempts/ring-counter-slow-corner.md, and the row stays in the pending list. The same limit stops the ring at the slow corner at 4.2 GHz.

The clock generator described here, and the block testbenches named here other than clockgen_squarer, were replaced by the lean ring on its own gated clock. The note "Ring and its clock at the slow corner" covers the new design.
