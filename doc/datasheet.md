# hamlet-fold receiver macro

hamlet-fold is a hard receiver macro in IHP SG13G2 at 1.2 V. It converts an RF input from 9 to 12 GHz straight to a differential baseband, using the 15th harmonic of a six-phase clock at f_LO = 0.6 to 0.8 GHz. You supply the LO at 6 f_LO (3.6 to 4.8 GHz), a 50 µA bias reference and a power-down input. The macro squares the LO, divides it into six non-overlapping phases, samples the matched RF node onto six capacitors, and subtracts path n+3 from path n in three transconductors, so that only harmonics at odd multiples of three reach the output. The technique follows "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency" (IIT Madras, 2019), sections 3.2 and 4.

```
 rf_in ─[tapped coil]─[L-match]─ sw ─┬─ S1 ─ bb1 ─ C1       bb1 ─(+)gm_a(−)─ bb4 ─┐
 (50 Ω)                              ├─ S2 ─ bb2 ─ C2       bb3 ─(+)gm_b(−)─ bb6 ─┼─ load ─ out_p, out_n
                                     ├─ ...                 bb5 ─(+)gm_c(−)─ bb2 ─┘
                                     └─ S6 ─ bb6 ─ C6
 lo_in ─ C ─ squarer ─ clk (6 f_LO) ─┬─ gate ─ clk_ring ─┬─ one-hot TSPC ring ÷6 ─ steering latches ─ s1..s3, sb1..sb3 ─┐
 (50 Ω)     (gated by pd)            │                   └─ one-hot TSPC ring ÷3 ─ edge drivers ─ e1..e3 ─────────────────┴─ last stages ─ ph1..ph6
                                     └─ gate ─ TSPC prescaler ÷8 ─ seq_clk ─ sequencer ─ bias_en, cnt_rst_n, ready
 last stages, in the core: ph(p) = NOR(e_p, sb_p) and ph(p+3) = NOR(e_p, s_p), for p = 1, 2, 3
 ibias ─ bias mirror (power-down switches) ─ three tail currents
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF, 9 to 12 GHz, matched to 50 Ω on chip |
| lo_in | input | sinusoid at 6 f_LO (3.6 to 4.8 GHz) from a 50 Ω source, 0 dBm available, AC-coupled on chip |
| out_p, out_n | output | differential baseband, common mode about 0.24 V; drive a next stage of at most 0.3 pF from each side to vss and at least 20 kΩ between them |
| ibias | input | 50 µA reference current, sunk by the macro |
| pd | input | power-down, active high, 1.2 V CMOS, asynchronous |
| ready | output | high once the wake-up sequence has released the clock phases |
| vdd, vss | supply | one 1.2 V supply for the whole macro |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 85 °C |
| LO input frequency, 6 f_LO | 3.6 to 4.8 GHz (f_LO 0.6 to 0.8 GHz); at the slow corner the clock divides up to 4.62 GHz and not at 4.8 GHz, so f_LO up to about 0.77 GHz |
| LO available power, 50 Ω source, lo_in unterminated | 0 dBm; it keeps the squarer within the kit's 1.6 V device rating. Levels up to +6 dBm still clock the macro, but their input troughs (section LO power range) take the squarer's PMOS beyond that rating. At f_LO 0.7 GHz the clock worked from −8 dBm at tt, −12 dBm at fast and 0 dBm at slow with the earlier ring gate, not run again since |
| RF input | 15 f_LO + IF, 9 to 12 GHz |
| Baseband | 1 to 100 MHz |
| Load on out_p and out_n | 0.3 pF to vss each, 20 kΩ differential |

## Using the macro

Apply vdd with pd high. While pd is high, the clock is stopped, every switch is off, the tails are off and the macro draws leakage only (at most 2 µA). The LO may stay on in power-down; the squarer's input rests inside the rails.

The ibias reference may be off while pd is high. It must be settled within 10 ns after pd falls, because the sequencer turns the tails on two seq_clk cycles after the release.

After pd falls, the squarer starts and the prescaler divides clk for seq_clk. From a settled power-down it divides clk by 8. After a power-up at the slow corner its first stage can divide by 3 instead, which slows seq_clk and delays ready. The sequencer raises bias_en at the second seq_clk edge, counts 16 settling cycles and then releases the ring counter and raises ready at the 18th edge, typically about 36 ns after pd at f_LO 0.7 GHz (the wake-up curve below, at tt). The output is within 0.01 dB of its settled amplitude 100 ns after pd falls (wakeup row below).

Assert pd whenever the LO is retuned or interrupted. The ring counter is a plain shift without self-correction, so a runt clock pulse can leave it with two tokens or none, and only a pd cycle restores one token.

The output needs the next-stage load above. A lighter load raises the gain. The macro's own load has a second pole above the band, and its differential bandwidth is at least 131 MHz at every corner.

The RF input must be filtered ahead of the macro against tones at 3 f_LO + IF and 9 f_LO + IF (2.1 and 6.3 GHz at f_LO 0.7 GHz). The paths pass those harmonics with up to 12.8 dB and 4.3 dB more gain than the wanted 15th over the band and the corners (model with the plan's first-cut parameters, `make model-rejection`, document "Real-number model", section "Rejection over the band"). To keep such a tone 25 dB below a wanted tone of the same power, as the image row asks of the 14th, the match and your filter together must attenuate it by at least 38 dB at 3 f_LO and 30 dB at 9 f_LO, relative to the band. The match's own attenuation there is not modelled.

## LO input

lo_in reaches the squarer through a 150 fF coupling capacitor (cap_cmim) on chip, so the pin has no DC path inside the macro. The squarer's first inverter is biased at its trip point by a feedback resistor, and in power-down its input is held near mid-rail by a capacitive divider. The pin is therefore a high impedance, close to a capacitor of about 40 fF while the macro runs and about 95 fF in power-down, and it is not matched to 50 Ω.

| Corner | Frequency | Running, R + jX | Running, parallel R and C | Power-down, R + jX | Power-down, parallel R and C | S11, running / power-down |
|---|---|---|---|---|---|---|
| tt | 3.6 GHz | 269 − j966 Ω | 3.74 kΩ, 42.5 fF | 53 − j449 Ω | 3.82 kΩ, 97.1 fF | −0.23 / −0.22 dB |
| tt | 4.2 GHz | 217 − j848 Ω | 3.53 kΩ, 41.9 fF | 53 − j387 Ω | 2.90 kΩ, 96.1 fF | −0.25 / −0.30 dB |
| tt | 4.8 GHz | 180 − j757 Ω | 3.36 kΩ, 41.4 fF | 52 − j341 Ω | 2.30 kΩ, 94.9 fF | −0.26 / −0.37 dB |
| slow | 3.6 GHz | 154 − j1107 Ω | 8.12 kΩ, 39.2 fF | 68 − j420 Ω | 2.67 kΩ, 102.6 fF | −0.11 / −0.32 dB |
| slow | 4.2 GHz | 120 − j959 Ω | 7.76 kΩ, 38.9 fF | 66 − j364 Ω | 2.06 kΩ, 100.8 fF | −0.11 / −0.42 dB |
| slow | 4.8 GHz | 98 − j846 Ω | 7.44 kΩ, 38.7 fF | 65 − j322 Ω | 1.66 kΩ, 98.9 fF | −0.12 / −0.51 dB |
| fast | 3.6 GHz | 352 − j889 Ω | 2.60 kΩ, 43.0 fF | 44 − j487 Ω | 5.45 kΩ, 90.1 fF | −0.33 / −0.16 dB |
| fast | 4.2 GHz | 281 − j793 Ω | 2.52 kΩ, 42.5 fF | 44 − j419 Ω | 4.08 kΩ, 89.5 fF | −0.34 / −0.21 dB |
| fast | 4.8 GHz | 231 − j714 Ω | 2.43 kΩ, 42.0 fF | 43 − j368 Ω | 3.19 kΩ, 88.8 fF | −0.36 / −0.27 dB |

The figures are small-signal, from .ac runs of benches/blocks/lo_impedance.spice, which holds the squarer with its coupling and a one-inverter stand-in for the clock generator on clk (`make block BENCH=benches/blocks/lo_impedance.spice CORNER=tt`, and slow and fast, on commit 594f40f). The same testbench also drives the running squarer with 0 dBm available at 4.2 GHz and takes the fundamental of the pin's voltage and current over the last 20 LO periods: 189 − j863 Ω at tt, 183 − j912 Ω at slow and 190 − j834 Ω at fast, close to the small-signal figures.

Because the pin reflects almost all of the incident wave, it takes nearly the whole EMF of the source. At 0 dBm available from 50 Ω (0.632 V peak EMF) the pin swings 0.62 V peak. The voltage at the pin is therefore what sets the squarer's drive, and the available powers below are those of a 50 Ω source with no termination at the pin. If your LO line must be terminated, a 50 Ω resistor from lo_in to vss halves the pin voltage, which is the same as 6 dB less available power in the table below. Note that the impedance changes when pd toggles, so an LO source that is sensitive to its load sees a step at each entry to and exit from power-down.

### LO power range

The table gives, for each available LO power from a 50 Ω source at f_LO 0.7 GHz (4.2 GHz at lo_in), whether the squarer gives a full-swing clk that the ring divides by 6. "Divides" means that the last 12 ring clock edges each move one token by one stage. The ring is released when the sequencer releases it, about 36 ns after pd at tt.

| Available LO | tt | slow | fast |
|---|---|---|---|
| −12 dBm | clk held low | clk held low | divides, clk high 37 % |
| −9 dBm | clk runs, token lost | clk held low | divides |
| −8 dBm | divides, clk peak 94 % of vdd | | |
| −6 dBm | divides | clk held low | divides |
| −3 dBm | divides | clk held low | divides |
| −1 dBm | | clk peak 90 % of vdd, too few ring edges | |
| 0 dBm | divides | divides | divides |
| +1 to +5 dBm | divides (+3 dBm run) | divides (each level run) | divides (+3 dBm run) |
| +6 dBm | divides | divides | divides |

At the band edges, with −6 and +6 dBm:

| f_LO, clk | Available LO | tt | slow | fast |
|---|---|---|---|---|
| 0.6 GHz, 3.6 GHz | −6 dBm | divides | clk held low | divides |
| 0.6 GHz, 3.6 GHz | +6 dBm | divides | divides | divides |
| 0.8 GHz, 4.8 GHz | −6 dBm | divides, clk peak 91 % of vdd, high 39 % | clk held low | divides |
| 0.8 GHz, 4.8 GHz | +6 dBm | divides | fails, as at every LO level | divides |

These runs were made with the ring gate's earlier first stage, whose ratio set the ring clock's high time. Since commit 2315ec0 that stage is AC-coupled and biased from its own output, so the ring clock's high time no longer follows the squarer's, and the table has not been run again on it. At f_LO 0.7 GHz the clock therefore worked from −8 to +6 dBm at tt, from −12 to +6 dBm at fast and from 0 to +6 dBm at slow. Below 0 dBm the squarer's gain at slow is too low for a full-swing clk, so give the LO at least 0 dBm available. At slow the ring does not reach 4.8 GHz at any level. A ring that lost its token gives a dead output while ready stays high, so pd must be cycled after any LO fault, as for a retuned LO.

The tt and fast columns and the band-edge table come from `make lo-power` on commit 594f40f. The slow column at f_LO 0.7 GHz comes from single runs of the same testbench on commit 111db60 (`tclsh scripts/blocksim.tcl slow benches/blocks/lo_power.spice flo=7e8 lo_dbm=N` for N from −1 to +6), after the ring gate was retrimmed: on commit 594f40f the slow corner had divided only at 0 and +6 dBm (note "Ring clock high time follows the LO level at the slow corner").

Above 0 dBm the squarer's input node leaves the rails while the macro runs. Its trough is 36 mV at tt, −37 mV at slow and 133 mV at fast at 0 dBm, and −430, −515 and −309 mV at +6 dBm, where its peak is 162, 247 and 96 mV above vdd. 0 dBm available keeps the squarer within the kit's 1.6 V device rating. Levels up to +6 dBm still clock the macro, but these troughs take the gate-source voltage of the squarer's first-stage PMOS beyond that rating, so do not drive the pin above 0 dBm available in use. In power-down with +6 dBm at 4.8 GHz the input stays between 135 mV and vdd − 70 mV at tt and between 186 mV and vdd − 226 mV at fast, but reaches −70 mV and vdd + 13 mV at slow.

The runs are `make lo-power` on commit 594f40f (benches/blocks/lo_power.spice, which holds the LO source, the squarer, the clock generator, the core and the match, judged by scripts/ring_check.tcl), and, for −8 dBm at tt and for −1, +1, +2, +4 and +5 dBm at slow, `tclsh scripts/blocksim.tcl CORNER benches/blocks/lo_power.spice flo=7e8 lo_dbm=N` with the ring check on the same commit. The power-down runs hold pd high through the run (pd_until=1).

## Bias input

ibias sinks your reference into an NMOS diode of 8 µm by 1 µm, which the mirror copies twelve times into each of the three transconductor tails. Your reference must push its current into the pin at the voltages below, so it needs the headroom from the pin to vdd given in the table.

| Corner | Supply | Pin at 40 µA | Pin at 50 µA | Pin at 60 µA | Headroom to vdd at 50 µA | Each tail at 50 µA | Pin in power-down, 50 µA |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 1.2 V | 495 mV | 525 mV | 551 mV | 675 mV | 583 µA | 36 mV |
| slow (ss, −40 °C) | 1.08 V | 545 mV | 570 mV | 592 mV | 510 mV | 532 µA | 46 mV |
| fast (ff, 85 °C) | 1.32 V | 448 mV | 482 mV | 513 mV | 838 mV | 624 µA | 35 mV |
| ss, 85 °C | 1.08 V | 544 mV | 580 mV | 611 mV | 500 mV | 536 µA | 53 mV |
| ff, −40 °C | 1.32 V | 450 mV | 474 mV | 496 mV | 846 mV | 628 µA | 28 mV |
| ff, 85 °C | 1.08 V | 448 mV | 482 mV | 513 mV | 598 mV | 581 µA | 45 mV |
| sf, −40 °C | 1.08 V | 521 mV | 545 mV | 567 mV | 535 mV | 559 µA | 43 mV |
| fs, −40 °C | 1.08 V | 474 mV | 498 mV | 519 mV | 582 mV | 549 µA | 39 mV |

Over every corner the pin sits between 448 and 611 mV for 40 to 60 µA, and the reference needs at least 500 mV of headroom to vdd at 50 µA. In power-down bias_en is low and a switch ties the pin to vss. A reference that stays on in power-down then sees the pin at 28 to 53 mV, and the tails draw at most 56 nA together. A reference that is off leaves the pin at 0 V.

The figures come from benches/blocks/ibias_compliance.spice, which holds the bias cell, the three transconductors with their inputs at 0 V as the match's shunt coil holds them, the load and the next stage. It sweeps the reference from 40 to 60 µA with bias_en high and then takes the operating point with bias_en low (`make block BENCH=benches/blocks/ibias_compliance.spice CORNER=tt`, and every other corner of scripts/blocksim.tcl, on commit 594f40f). The crossed corners slow_bcs and fast_wcs differ from slow and fast only in R and C and give the same pin voltages.

## Results

The circuit is simulated as transistors at the three corners of the specification: tt (1.2 V, 27 °C), slow (ss, 1.08 V, -40 °C, high R and C) and fast (ff, 1.32 V, 85 °C, low R and C). The core (switches, path capacitors, last phase buffers) is drawn, and every bench of the macro simulates its extracted netlist (capacitance only) with every other block from its schematic. That view is the column "extracted core". The column "model" is the real-number model (document "Real-number model") with parameters from block runs of the same view at the same corner. No bench of this run simulates the core from its schematic.

Unless a row says otherwise, the figures come from the CI run on a clean clone of commit a890fc2.

| Figure | Limit | Corner | Extracted core | Model |
|---|---|---|---|---|
| Conversion gain, f_LO 0.7 GHz, 27 °C | at least 3 dB | tt | 8.86 dB | 8.82 dB (1) |
| Conversion gain, -40 / 85 °C | at least 3 dB | tt | 10.50 / 7.20 dB | |
| | | slow | 7.31 / 4.54 dB | 10.17 dB at -40 °C (1) |
| | | fast | 10.59 / 7.41 dB | 7.54 dB at 85 °C (1) |
| Conversion gain, f_LO 0.6 / 0.7 / 0.8 GHz | at least 3 dB | tt | 9.72 / 8.86 / 7.40 dB | |
| Active power | at most 15 mW | tt | 13.74 mW | |
| Power-down current | at most 2 µA | fast | 1.77 µA | |
| Phase gap at 0.3 vdd | at least 0 ps | tt / slow / fast | 21.7 / 47.1 / 18.5 ps | |
| Phase time above 0.9 vdd | at least 50 ps (project row) | tt / slow / fast | 133.7 / 76.6 / 153.8 ps | |
| Supply-ripple rejection, 20 mV pp square at 100 MHz centred on the corner's supply | at least 30 dB | tt / slow / fast | 35.8 / 27.7 / 37.2 dB | |
| Periods without exactly one token in each ring under that ripple | none (project rows) | tt / slow / fast, and slow at 85 °C | 0 / 0 / 0, and 0 | |
| Wake-up error at 100 ns | at most 1 dB | tt / slow / fast | 0.0039 / 0.0020 / 0.0023 dB | |
| Squarer loop phase margin | at least 45° | tt / slow / fast | 80.7 / 90.2 / 86.1° | |
| Baseband bandwidth, -3 dB | at least 100 MHz | tt / slow / fast | 151 / 131 / 179 MHz | |
| Model agreement | at most 1 dB | tt / slow / fast | | 0.04 / 2.86 / 0.14 dB (1) |
| Image rejection at 14 f_LO + IF, each of 12 mismatch samples | at least 25 dB | tt / slow / fast | | 40.9 to 56.4 / 35.9 to 54.9 / 42.7 to 61.3 dB (2) |
| Input match, S11 over the band | at most -10 dB (stretch) | tt / slow / fast | -20.3 / no band figure / -20.5 dB (3) | -22.7 / -10.4 / -15.6 dB (1) |
| DSB noise figure, 1 to 100 MHz | at most 16 dB (stretch, estimate) | tt / slow / fast | | 16.56 / 17.50 / 16.37 dB (4) |
| Input 1 dB compression | none | tt | | -7.71 dBm (5) |

1. model_agreement: the model's gain from its own port voltage, with parameters from block runs and the clock path at each corner, against the conversion bench's gain. The model's S11 is the worst of the three band points. The slow corner misses the limit. Its phases are high for only about 11 % of the LO period, and the model reads them about 2.9 dB high.
2. model_mismatch with the model's time-domain form under each sample's edges, capacitors, switch resistances and transconductors.
3. Bench match (document "Input match"). At slow, S11 is -11.1 dB at 9 GHz and -8.2 dB at 10.5 GHz, and at 12 GHz the clock does not run, so there is no figure.
4. Bench noise with block-run parameters. An estimate: the baseband chain's noise from .noise, the source and switch noise folded through the model's kernel.
5. `make model-compression` with the plan's first-cut parameters, commit 1d774a2 (document "Real-number model"). Only the transconductors compress in the model.

The drawn core alone passes its own checks (`signoff run signoff/hf_core.toml`, the same CI run): KLayout DRC clean, netgen LVS matched, and a passive conversion of -2.66, -3.09, -1.91 dB at tt, slow and fast from phase sources.

## Curves

The curves come from make targets that were run on the earlier clock path, before the shared sampling edges (doc/data holds their data with the commits that made them), and have not been run again since. The results table above gives the figures of the present circuit.

Conversion gain over the band at each corner, extracted core (`make band-corners`, doc/data/band.csv):

![Conversion gain over the band](band.png)

Harmonic response of the paths and pairs, model with the plan's first-cut parameters (`make model-harmonics`). Only k = 3 (mod 6) reaches the output:

![Harmonic response](model_harmonics.png)

Differential output after pd falls, whole macro at tt and f_LO 0.7 GHz (`make wakeup-data`). The tails come on at about 12 ns and the output steps to about -72 mV while the counter is still held. The counter is released at about 36 ns, and the IF tone is at its settled amplitude within the next IF period:

![Wake-up](wakeup.png)

Supply-ripple rejection at each corner: a 20 mV pp square ripple at 100 MHz with 200 ps edges, centred on the corner's supply (at slow from 1.07 to 1.09 V), against the same run without it (`make ripple-data` on commit 22f74f7). Both rings keep one token through it at every corner:

![Supply-ripple rejection](ripple.png)

Input reflection at the three band points (`make match-data`):

![Input match](match.png)

The drawn core (`make layout-png`, doc/layout.md):

![Core layout](hf_core_layout.png)

## Known limits

These limits stand. The missed rows and stretch rows among them are in the pending list with their reasons:

- At the slow corner the supply-ripple rejection is 27.7 dB against 30 dB, with the ripple centred on the corner's supply (1.07 to 1.09 V); both rings keep their tokens through it. The model reads about 2.9 dB above the transistors there.
- At the slow corner the clock divides up to 4.62 GHz and not at 4.8 GHz, so f_LO above about 0.77 GHz does not work there, and S11 misses -10 dB at 10.5 GHz.
- The noise figure estimate is above the 16 dB aim at every corner.
- The first ring clock pulse after the gate opens is about 92 ps long at the slow corner against about 120 ps at tt, in runs of the clock path without mismatch (note "Ring tokens lost under centred supply ripple at the slow corners"), so the start at slow has the least margin.
