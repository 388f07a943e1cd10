# Ring clock duty spread under mismatch at the slow corner

## Seen

At the slow corner (ss, 1.08 V, -40 C, wcs) the 12 fixed-seed samples of model_mismatch on commit c60a151 gave no figure in samples 6 and 8, where ph1 never fell in the last two LO periods, and 21.3 dB in sample 2, where phases 3 and 6 fell about 30 ps early against the other four and were high for 8.3 % of the LO period against 11.7 %. The 14 f_LO image held at least 36.6 dB in the other nine samples. The runs were `signoff sim signoff/hamlet_fold.toml model_mismatch --corner slow --samples 12` on the drawn core, and the CI run of that commit also gave no figure in two slow samples.

Probe runs of the same samples, 13 ns long, with the squarer and ring gate nodes saved, gave the high time of each node at vdd/2 over the last 2 ns:

| Sample | clk | clkn | drv | clk_ring |
|---|---|---|---|---|
| 1 | 48.5 % | 53.2 % | 46.6 % | 52.2 %, full swing |
| 2 | 53.6 % | 46.0 % | 54.7 % | 43.0 %, full swing |
| 6 | 42.6 % | 63.3 %, low at 0.08 V | 27.6 %, high at 0.90 V | 80.0 %, low at 0.32 V |
| 8 | 44.0 % | 59.6 % | 34.5 % | 65.2 % |

In samples 6 and 8 the divide-by-3 ring lost its token within the first ring clock cycles and never recovered.

## Cause

Two blocks add up. The squarer's own output spreads from 42.6 to 53.6 % high, because its first two stages do not reach full swing at 4.2 GHz at slow, so the second stage's offset against the first sets the duty. The ring gate then amplifies the spread. Its first stage is ratioed (31u against 14u) to centre the high time, so its fall is weak, and the second stage's NMOS sits over a footer and the driver's PMOS under a header. When clk is high for less than about 45 % of the period, clkn cannot fall fully in the short half-period, drv cannot rise fully, and the driver leaves clk_ring high for 65 to 80 % of the period. A clk duty error of -6 points became +28 points at clk_ring in sample 6. The ring of nine flip-flops divides only with clk_ring high between about 40 and 60 %.

The same fragility shows without mismatch. At the nominal slow corner the phases are high for only 11 % of the LO period and above 0.9 vdd for 5.5 %, so the conversion gain there is 7.3 dB on the drawn core (the conversion run of model_agreement). The ripple rejection at slow is 29.2 dB against a limit of 30 dB (`signoff sim signoff/hamlet_fold.toml ripple --corner slow`); its path through the clock was not probed.

## Fix

Not done. The gate's ratio was set by three sizing attempts already (doc/notes/ring-gate-with-the-divide-by-3-flip-flops.md), so the next step is a change of topology rather than of widths. Two directions are open: take the squarer's self-bias feedback from clk, three inversions after its input, so that the loop holds the average of clk and the later stages' offsets and the LO level no longer set its duty, and make the gate's stages symmetric and fast enough to finish their swing at slow, with no ratio used for centring. harmonic_rejection_14, supply_ripple and model_agreement stand in the pending list until then.
