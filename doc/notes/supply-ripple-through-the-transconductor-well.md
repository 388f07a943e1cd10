# Supply ripple through the transconductor well

## Seen

The 5.4 pF capacitor across the outputs met the ripple row only by putting the differential -3 dB point at 54 to 75 MHz, below the 100 MHz baseband. A two-pole load with the bandwidth back above 100 MHz (0.5 pF to vss and 0.8 pF across at the drains, 300 ohm in series with each output, 0.8 pF across the outputs) gave 30.1 dB, with no margin.

You can read the ripple bench's difference waveform (v(out_p) - v(out_n), rippled run minus quiet run) in three parts: a bump at every supply edge, the 3 f_LO clock feedthrough near 2.1 GHz whose phase moves with the supply, and a slow offset that follows the supply level. The LO-averaged part is the difference averaged over one LO period, which removes 3 f_LO and 6 f_LO.

| Circuit | Difference, pp | Rejection | LO-averaged part, pp | 3 f_LO part while the supply is high | Run |
|---|---|---|---|---|---|
| 5.4 pF across the outputs (commit 6b40392) | 550 uV | 31.2 dB | 230 uV | 128 uV | ripple, tt |
| two-pole load | 622 uV | 30.1 dB | 361 uV | 78 uV | ripple, tt |
| new load, pair well filter, clock supply filter | 319 uV | 35.9 dB | 141 uV | 84 uV | ripple, tt |

Every run is `signoff sim signoff/hamlet_fold.toml ripple --corner tt` (f_LO 0.7 GHz) of 2026-12-20. Both parts were read from the run's quiet.txt and rippled.txt. The 3 f_LO part is the amplitude of the difference at 2.1 GHz over the whole LO periods of the high half of the ripple.

## Cause

Copies of the ripple deck with the supply split into separate ideal sources, run outside the project at tt on 2026-12-20 on the two-pole load, show where each part comes from. Each copy put the ripple on one group of blocks only.

| Ripple only on | Difference, pp | What it looks like |
|---|---|---|
| phase drivers and last buffers | 190 uV | a bump of the same sign at every edge, about 140 uV |
| squarer, clock generator logic and the bench's tie cells | 269 uV | 3 f_LO phase shift equal to 8 ps, slow offset of about -120 uV while the supply is high |
| transconductors and bias | 409 uV | a bump of the same sign at every edge, about 310 uV |

The edge bumps dominated. Both come from a common-mode step that reaches the path capacitors while one path tracks and the other five hold. The held paths keep the step until their own phase comes round, and the transconductors see path n against path n+3, so for one LO period the alternating signs do not cancel. The sign depends only on which path tracks at the edge. The rising and falling edges are 3.5 LO periods apart, so they land on paths of opposite sign and the bumps have the same sign.

In the transconductors the step came through the pair's n-well, which was on vdd: the bump went away when only the well was filtered (table below). A supply edge changes the body bias, which moves the common source, and Cgs of the 200 um pair carries that onto the held path capacitors. A probe of the transconductor-only copy at tt showed it: at the rising edge the common source of gm_a stepped by 4.5 mV (2.6 mV once settled), and the held nodes bb1 and bb4 each took 1.6 mV, which they kept until their own phase came round, bb4 about 0.6 ns before bb1. In the phase drivers and last buffers, a supply edge changes the switch gate level, so the charge that each path takes at turn-off changes one path after the next.

What is left after the fixes is the squarer and clock generator part. While the supply is 20 mV high, the 3 f_LO feedthrough (about 0.5 mV at the output) turns by 7.8 degrees, as a 10 ps shift of every phase would, and a slow offset of about -110 uV follows the supply level. Neither block is filtered, because together they draw several mA.

## Fix

The changes are listed below with the rejection of each on its own, from copies of the ripple deck run outside the project at tt on 2026-12-20 on the two-pole load (the first load above).

| Change | Rejection | Kept |
|---|---|---|
| none | 30.1 dB | |
| the pair's n-well on its own filtered net, 65 kohm (rhigh) and 1 pF in each hf_gm | 35.6 dB | yes |
| phase drivers and last buffers on vdd_clk, 98 ohm and 20 pF (hf_supply_filter) | 32.6 dB | yes |
| both | 36.9 dB | |
| half-size dummy switches (8 um) on the path side, gated by the inverted phase from a 2u/1u inverter on the core supply | 29.4 dB | no |
| dummy switches and the well filter | 33.2 dB | |
| dummy switches, well filter and clock supply filter | 33.1 dB | |

The well filter keeps the well at vdd at DC, so the body effect that holds the pair in saturation at the fast corner and 85 C stays. The clock supply filter drops about 32 mV at tt (0.35 mA into the drivers and last buffers). It carries only leakage in power-down.

The dummy switches did not cut the 3 f_LO feedthrough (394 uV against 400 uV at the output) and added a slow offset while the supply was high, so they are not in the design. The feedthrough is therefore not the channel charge of the switches alone, and the cause was not probed further.

With the source of the edge bumps gone, the load was opened up towards the 150 MHz target: 0.2 pF to vss and 0.75 pF across at the drains, 400 ohm in series with each output and 0.55 pF across the outputs.

Every figure below is from `signoff sim signoff/hamlet_fold.toml BENCH --corner CORNER` of 2026-12-20 on the circuit as this note leaves it.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| if_bandwidth, -3 dB against 1 MHz | 150.8 MHz | 131.0 MHz | 178.7 MHz | if_bandwidth |
| if_bandwidth at the other temperature | | 126.0 MHz (85 C) | 182.9 MHz (-40 C) | if_bandwidth, --at temp |
| supply_ripple | 35.9 dB (319 uV) | not run | 37.4 dB (269 uV) | ripple |
| conversion gain, f_LO 0.7 GHz, at the corner's temperature | 7.58 dB | not run | 7.81 dB | conversion |
| conversion gain, f_LO 0.7 GHz, -40 C / 85 C | 9.32 / 5.56 dB | not run | 11.26 / 7.81 dB | conversion |
| conversion gain, f_LO 0.6 / 0.8 GHz | 10.14 dB / ring does not divide | | 8.12 / 6.43 dB | conversion |
| phase_gap | 36.5 ps | not run | 21.0 ps | phases |
| wakeup | 0.002 dB | not run | 0.006 dB | wakeup |
| powerdown_current | | | 1.04 uA | powerdown |

Before the change the same benches gave 6.99 dB at tt and 27 C, 8.76 and 4.96 dB at -40 and 85 C, 9.80 dB at f_LO 0.6 GHz, 11.11 and 7.63 dB at the fast corner, a phase gap of 39.4 ps (tt) and 23.4 ps (fast), a wake-up error of 0.023 dB (tt) and 0.047 dB (fast) and 1.04 uA in power-down (the sign-off run of 2026-12-19). The gap is about 3 ps shorter because the phase drivers now run from vdd_clk. The gain rose because the 5.4 pF capacitor cost about 1.7 dB at the 35 MHz IF. At f_LO 0.8 GHz the ring does not divide, so that figure says nothing about the load. The output common mode is unchanged at 245 mV (tt) and 240 mV (fast, 85 C), because R_L and the tail currents are unchanged. vdd_clk sits 32 mV below vdd at tt and 36 mV below at the fast corner (a 14 ns transient of the analog top with the LO running, outside the project).

The slow corner was not run for ripple or conversion because the ring does not divide there at 4.2 GHz.
