# Ring clock duty under mismatch at the slow corner

The ring gate's first stage takes clk through a 216 fF MIM capacitor (CCG) and is biased from its own output, clkn, through a switch (MGTN and MGTP, 4u each) and 2.6 kohm of rppd (RG). The mean of clkn settles at the stage's switching point, so clkn is high for close to half the period whatever the clk high time. The second stage has a 40u NMOS over a 40u footer against its 44u PMOS, and the driver a 24u NMOS against its 72u PMOS behind the 150u header, so that each of their edges takes about as long as the other. MEP is 8u for the larger footer. In power-down the switch is open and MGPD holds the first stage's input (gin) low, so the stage draws no current. The enable latch, the footer's timing, the power-down header and clkb work as before.

## Cause

In model_mismatch at the slow corner (ss, 1.08 V, -40 C, wcs, clk at 4.2 GHz) the high time of clk_ring spread from 40 to 80 % over the 12 samples. The ring lost its token in samples 6 and 8, and sample 2 gave hr14_db = 21.3 dB because one pair's window was 30 ps short. Probe runs of four samples (the bench's deck cut to 13 ns, levels over the last 2 ns at vdd/2) gave:

| Sample | out1 high | out2 high | clk high | clkn high | drv high | clk_ring high, swing |
|---|---|---|---|---|---|---|
| 1 | 46.7 % | 55.0 % | 48.6 % | 53.0 % | 46.4 % | 52.1 %, full |
| 2 | 46.7 % | 52.1 % | 53.4 % | 45.8 % | 54.9 % | 43.1 %, full |
| 6 | 45.7 % | 58.4 % | 42.6 % | 63.3 % | 27.7 %, -0.09 to 0.90 V | 80.1 %, 0.32 to 1.20 V |
| 8 | 45.9 % | 57.7 % | 44.2 % | 59.7 % | 34.4 % | 65.3 %, 0.01 to 1.21 V |

out1 is alike in every sample, because the squarer's self-bias holds the mean of out1 at the input level. The squarer's second and third stages spread the clk high time over 11 points, and the ring gate's three stages multiply that spread by about 3.

At ss and -40 C an inverter stage takes 40 to 50 ps, close to half of a 95 ps pulse. A stage that has not finished one swing when the next edge arrives shortens the shorter half of the period further, so each stage passes on a larger duty error than it received. A chain of equal inverters (P/N 2.5, each loaded by its fan-out) on an ideal 4.4 GHz pulse with 35 ps edges shows how fast this grows:

| Fan-out | 40 % in, after 2 stages | after 4 stages | 60 % in, after 2 stages | after 4 stages |
|---|---|---|---|---|
| 1.5 | 35.6 % | no pulse | 66.7 % | 93.8 % |
| 2 | 26.8 % | no pulse | 76.0 % | stuck high |
| 3 | no pulse | no pulse | stuck high | stuck high |

A plain chain between the squarer and the ring therefore adds error, more stages add more, and a ratio can only centre the nominal case.

## Attempts

Each attempt was probed on the samples named, with this branch's cells in place of those of the bench run. Every attempt keeps the squarer's mismatch draws, because the squarer comes first in the netlist and new devices were added at the end of a cell, so clk can be compared with the table above.

| Attempt | Change | Result |
|---|---|---|
| 1 | Squarer feedback switch taken from clk instead of out1 (three inversions) | Samples 1, 2, 6, 8: clk high 46.9, 47.2, 46.9, 47.0 % and clk_ring high 55.4, 56.5, 59.3, 56.5 %, all dividing. Rejected: with the loop broken at in and clk, squarer_loop gives 76 dB of loop gain and a phase margin of -58 deg at slow, -74 deg at tt and -68 deg at fast, so the squarer oscillates without an LO |
| 2 | Attempt 1 with ideal resistors around the squarer's second and third stages and more resistance in series with the feedback | 10 kohm, 10 kohm and 1 Mohm give 91, 79 and 73 deg, but under the LO clk lost its swing: sample 6 gave clk high for 30 % and peaking at 0.82 V with 5 kohm, 5 kohm and 290 kohm, 39 % and 0.89 V with 3 kohm, 3 kohm and 90 kohm, and no clk with 10 kohm, 10 kohm and 1 Mohm. The ring gate never opened |
| 3 | Three stages made symmetric: first stage 24u/10u, second stage 44u over 36u and a 36u footer, 300u header, 24u driver NMOS | Sample 2: clk_ring 53.9 %. Sample 6: drv peaked at 0.82 V and clk_ring stayed high |
| 4 | Five stages tapered by about 1.5: 16u/6.5u, the gated stage at 24u over 20u and 20u, 36u/14u, 54u/22u, a 90u/23u driver | Sample 6: drv high for 3.9 %, clk_ring stayed high |
| 5 | First stage AC-coupled (294 fF), self-biased through a 2u switch and 10 kohm | Samples 6, 2, 8: clkn 49.9, 48.0, 49.3 % and clk_ring 45.4, 47.2, 44.2 % once settled, but the bias was still moving when the ring started (clk_ring high for 19 to 36 % from 7 to 8 ns) and every sample lost its token |
| 6 | As 5 with 216 fF, a 4u switch and 2.6 kohm | Samples 6, 2, 8: clkn 49.8, 47.4, 49.1 %, clk_ring 44.4, 46.1, 43.0 %, all dividing. Sample 1: clk_ring 44.1 % |
| 7 | As 6 with the driver NMOS at 26u | Sample 1: clk_ring 47.4 % |
| 8 | As 6 with a 40u NMOS over a 40u footer and the driver NMOS at 28u | Sample 1: clk_ring 51.4 %. In the bench at slow, 11 of 12 samples ran (hr14_db 35.1 to 53.1 dB, clk_ring 50.9 to 53.8 %). Sample 10 lost the token of the divide-by-3 ring at its first edge |
| 9 | As 8 with a small copy of the first stage (6.2u/2.8u) driving the bias switch in place of clkn | Sample 10: first clk_ring pulse 54 ps, worse |
| 10 | As 8 with the latch at twice its width (4u/2u), MEP 8u, MEN 4u and the driver NMOS at 24u | Sample 10: the footer now turned on within the first clkn high phase and cut the first clk_ring pulse to 36 ps |
| 11 | As 8 with the footer next to drv and the second stage's NMOS next to vss | The first clkn pulse was only 6 ps short of its settled value, against 17 ps, but drv fell slowly through the footer and the ring failed in samples 10 and 12 |
| 12 | As 8 with MEP 8u and the driver NMOS at 24u (the committed gate) | Samples 10 and 12 divide, with first clk_ring pulses of 85 and 70 ps |

Sample 10 in attempt 8 shows the one weakness of the self-biased stage. While the gate is closed, the footer is off and the second stage's NMOS source follows clkn, so clkn carries less load than once the gate runs. The bias therefore settles for a clkn high time about 12 ps shorter than the running one and needs three or four periods to move. The first clk_ring pulse after the gate opens is 25 to 35 ps shorter than the settled ones, the second and third stages lengthen that deficit, and the first edge of the divide-by-3 ring comes late. The committed gate holds the settled high time a few points above half the period, which lengthens the first pulse by a few picoseconds.

## Results

Commit b71d888, cells from `make all`. The model_mismatch runs were made with `signoff sim signoff/hamlet_fold.toml model_mismatch --corner CORNER --samples 12 -j 3 --out DIR`. The clk_ring high time is taken from each sample's edges.txt over the last 2 ns, about 23 ns after pd.

| Corner | Runs with a figure | hr14_db | hr13_db | hr17_db | clk_ring high, settled | First clk_ring pulse |
|---|---|---|---|---|---|---|
| slow | 12 of 12 | 35.4 to 57.5 dB | 10.4 to 22.5 dB | 12.6 to 22.2 dB | 52.6 to 55.2 % | 70 to 99 ps |
| tt | 12 of 12 | 41.1 to 58.3 dB | 12.1 to 28.1 dB | 12.0 to 27.9 dB | 51.4 to 53.2 % | 118 to 123 ps |
| fast | 12 of 12 | 42.8 to 60.5 dB | 13.5 to 33.4 dB | 13.4 to 35.6 dB | 50.6 to 51.9 % | 125 to 128 ps |

In the bench run that the probes above come from, before the change, the bench at slow gave a figure in 10 of 12 samples, with hr14_db from 21.3 to 54.6 dB, hr13_db from -5.9 to 27.1 dB and hr17_db from -2.0 to 25.2 dB.

The settled high time no longer follows the clk high time. At slow the settled clk_ring high time sits 3 to 5 points above half the period, which leaves the first pulse after the gate opens at 70 to 99 ps (29 to 42 % of the period). That first pulse is the remaining weak point at slow. It is the shortest that any sample gives, and sample 12 ran with 70 ps.

The clock generator on the real squarer at clk 4.4 GHz (`tclsh scripts/blocksim.tcl CORNER benches/blocks/clockgen_squarer.spice flo=7.33e8`, then `tclsh scripts/ring_check.tcl` on its run folder):

| Corner | clk high | clk_ring high | Clock path power | Ring check |
|---|---|---|---|---|
| slow | 46.2 % | 51.7 % | 8.63 mW | divides by 6 |
| slow_hot | 43.5 % | 51.9 % | 8.32 mW | divides by 6 |

The squarer is unchanged, so squarer_loop gives the same figures as before (90.2, 80.7 and 86.1 deg at slow, tt and fast). Other rows, each one `signoff sim` run on this commit:

| Row | Command | Figure | Limit |
|---|---|---|---|
| powerdown_current | `signoff sim -j 1 signoff/hamlet_fold.toml powerdown --corner fast` | 1.77 uA | at most 2 uA |
| squarer_input_range | the same run | 418.6 mV | at least 0 mV |
| active_power | `signoff sim -j 1 signoff/hamlet_fold.toml conversion --corner tt --at flo=0.7e9 --at temp=27` | 13.53 mW | at most 15 mW |
| conversion_gain | the same run | 8.86 dB | at least 3 dB |
| squarer_loop | `signoff sim -j 1 signoff/hamlet_fold.toml squarer_loop --corner slow,tt,fast` | 80.7 deg at tt, 90.2 deg at slow, 86.1 deg at fast | at least 45 deg |
| phase_gap | `signoff sim signoff/hamlet_fold.toml phases --corner slow` and `--corner tt,fast` | 44.2 ps at slow, 21.7 ps at tt, 18.6 ps at fast | at least 0 ps |
| phase_top | the same runs | 79.5 ps at slow, 133.7 ps at tt, 153.7 ps at fast | at least 50 ps |

The LO level moves the ring clock no longer. With the ring released 36 ns after pd, as the sequencer releases it (`tclsh scripts/blocksim.tcl slow benches/blocks/lo_power.spice flo=7e8 lo_dbm=N`, then the ring check), the ring divides at slow with 0, +3 and +6 dBm of available LO, with clk high for 48.1, 51.0 and 49.7 % and clk_ring for 50.5, 51.8 and 51.2 % over the last 2 ns.

The supply_ripple, wakeup and model_agreement rows, the clock sweep over the crossed corners, the release at every offset and the LO power sweep below 0 dBm were not run on this gate.

## Running it

You repeat a probe from a model_mismatch run folder of the sample. Copy its mismatch.sp with header.spice and cells.spice, set settle=5 so that the run ends at 13 ns, add clkn, drv, gin and the squarer's in, out1 and out2 to the saved nodes, and read the high times over the last 2 ns at vdd/2. At slow a probe takes about 2 minutes of one core, and the first clk_ring pulses after the gate opens, at 6 to 7 ns, show whether the start has the margin that the table above gives.
