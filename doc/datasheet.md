# hamlet-fold receiver macro

hamlet-fold is a hard receiver macro in IHP SG13G2 at 1.2 V. It converts an RF input from 9 to 12 GHz straight to a differential baseband, using the 15th harmonic of a six-phase clock at f_LO = 0.6 to 0.8 GHz. You supply the LO at 6 f_LO (3.6 to 4.8 GHz), a 50 µA bias reference and a power-down input. The macro squares the LO, divides it into six non-overlapping phases, samples the matched RF node onto six capacitors, and subtracts path n+3 from path n in three transconductors, so that only harmonics at odd multiples of three reach the output. The technique follows "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency" (IIT Madras, 2019), sections 3.2 and 4.

```
 rf_in ─[tapped coil]─[L-match]─ sw ─┬─ S1 ─ bb1 ─ C1       bb1 ─(+)gm_a(−)─ bb4 ─┐
 (50 Ω)                              ├─ S2 ─ bb2 ─ C2       bb3 ─(+)gm_b(−)─ bb6 ─┼─ load ─ out_p, out_n
                                     ├─ ...                 bb5 ─(+)gm_c(−)─ bb2 ─┘
                                     └─ S6 ─ bb6 ─ C6
 lo_in ─ C ─ squarer ─ clk (6 f_LO) ─┬─ gate ─ one-hot TSPC ring ÷6 ─ phase drivers ─ last buffers ─ ph1..ph6
 (50 Ω)     (gated by pd)            └─ gate ─ TSPC prescaler ÷8 ─ seq_clk ─ sequencer ─ bias_en, cnt_rst_n, ready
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
| LO input frequency, 6 f_LO | 3.6 to 4.8 GHz (f_LO 0.6 to 0.8 GHz); at the slow corner the clock divides up to 4.4 GHz, so f_LO up to about 0.73 GHz |
| RF input | 15 f_LO + IF, 9 to 12 GHz |
| Baseband | 1 to 100 MHz |
| Load on out_p and out_n | 0.3 pF to vss each, 20 kΩ differential |

## Using the macro

Apply vdd with pd high. While pd is high, the clock is stopped, every switch is off, the tails are off and the macro draws leakage only (at most 2 µA). The LO may stay on in power-down; the squarer's input rests inside the rails.

The ibias reference may be off while pd is high. It must be settled within 10 ns after pd falls, because the sequencer turns the tails on two seq_clk cycles after the release.

After pd falls, the squarer starts and the prescaler gives seq_clk = clk/8. The sequencer raises bias_en at the second seq_clk edge, counts 16 settling cycles and then releases the ring counter and raises ready at the 18th edge, about 46 ns after pd at f_LO 0.7 GHz by the plan's timeline. The output is within 0.01 dB of its settled amplitude 100 ns after pd falls (wakeup row below).

Assert pd whenever the LO is retuned or interrupted. The ring counter is a plain shift without self-correction, so a runt clock pulse can leave it with two tokens or none, and only a pd cycle restores one token.

The output needs the next-stage load above. A lighter load raises the gain. The macro's own load has a second pole above the band, and its differential bandwidth is at least 131 MHz at every corner.

The RF input must be filtered ahead of the macro against tones at 3 f_LO + IF and 9 f_LO + IF (2.1 and 6.3 GHz at f_LO 0.7 GHz). The paths pass those harmonics with more gain than the wanted 15th (model, below), and only the match attenuates them.

## Results

The circuit is simulated as transistors at the three corners of the specification: tt (1.2 V, 27 °C), slow (ss, 1.08 V, -40 °C, high R and C) and fast (ff, 1.32 V, 85 °C, low R and C). The core (switches, path capacitors, last phase buffers) is drawn, and every bench of the macro simulates its extracted netlist (capacitance only) with every other block from its schematic. That view is the column "extracted core". The column "schematic" is the same bench with the core from its schematic. The column "model" is the real-number model (doc/model.md) with parameters from block runs at the same corner.

Unless a row says otherwise, the figures come from the CI run on a clean clone of commit b001527. Its circuit has not changed since commit cb47057, and the transistor figures of the CI runs of both commits are the same.

| Figure | Limit | Corner | Extracted core | Schematic | Model |
|---|---|---|---|---|---|
| Conversion gain, f_LO 0.7 GHz, 27 °C | at least 3 dB | tt | 8.49 dB | 10.31 dB (1) | 8.71 dB (2) |
| Conversion gain, -40 / 85 °C | at least 3 dB | tt | 10.15 / 6.83 dB | | |
| | | slow | 6.38 / 3.77 dB | | |
| | | fast | 10.40 / 7.21 dB | | |
| Conversion gain, f_LO 0.6 / 0.7 / 0.8 GHz | at least 3 dB | tt | 9.51 / 8.49 / 7.03 dB | | |
| Active power | at most 15 mW | tt | 10.19 mW | | |
| Power-down current | at most 2 µA | fast | 1.57 µA | | |
| Phase gap at 0.3 vdd | at least 0 ps | tt / slow / fast | 13.1 / 44.6 / 12.2 ps | | |
| Supply-ripple rejection, 20 mV pp at 100 MHz | at least 30 dB | tt / slow / fast | 36.4 / 32.8 / 36.6 dB | | |
| Wake-up error at 100 ns | at most 1 dB | tt / slow / fast | 0.0046 / 0.0018 / 0.0055 dB | | |
| Squarer loop phase margin | at least 45° | tt / slow / fast | 80.7 / 90.2 / 86.1° | | |
| Baseband bandwidth, -3 dB | at least 100 MHz | tt / slow / fast | 151 / 131 / 179 MHz | | |
| Model agreement | at most 1 dB | tt / slow / fast | | | 0.21 / 3.41 / 0.10 dB (3) |
| Image rejection at 14 f_LO + IF, each of 12 mismatch samples | at least 25 dB | tt / slow / fast | | | 18.1 to 40.5 / 3.9 to 24.3 / 23.2 to 38.4 dB (4) |
| Input match, S11 over the band | at most -10 dB (stretch) | tt / slow / fast | -22.2 dB / missed / -19.5 dB (5) | | |
| DSB noise figure, 1 to 100 MHz | at most 16 dB (stretch, estimate) | tt / slow / fast | | | 16.29 / 15.76 / 16.23 dB (6) |
| Input 1 dB compression | none | tt | | | -7.71 dBm (7) |

1. The conversion deck at tt through scripts/blocksim.tcl, which takes every cell from its schematic, with the path nodes saved as well, on commit 55587a7 (the same circuit).
2. model_agreement at tt, `signoff sim` on commit 5e55da1 (the same circuit): the model's gain from its own port voltage, which it puts at 3.267 mV where the transistors give 3.208 mV.
3. The model's gain from its own port voltage against the conversion bench's gain_db, `signoff sim` of model_agreement at each corner on commit 5e55da1. The slow corner misses the limit (note "Model agreement at the slow corner").
4. model_mismatch with the model's time-domain form under each sample's edges, capacitors and transconductors. 7 samples at tt, 12 at slow and 3 at fast are below 25 dB, because the falling-edge timing sigma of the phases is about 3 ps at tt against the 0.85 ps that the row needs (doc/mismatch.md).
5. Bench match (doc/input-match.md). At slow, S11 is -10.8 dB at 9.03 GHz and -7.8 dB at 10.535 GHz, and at 12.04 GHz the clock does not divide.
6. Bench noise with block-run parameters. An estimate: the baseband chain's noise from .noise, the source and switch noise folded through the model's kernel.
7. `make model-compression` with the plan's first-cut parameters, commit 1d774a2 (doc/model.md). Only the transconductors compress in the model.

The drawn core alone passes its own checks (`signoff run signoff/hf_core.toml`, the same CI run): KLayout DRC clean, netgen LVS matched, 8685.5 µm², and a passive conversion of -2.38, -3.39 and -1.55 dB at tt, slow and fast from phase sources.

## Curves

Conversion gain over the band at each corner, extracted core (`make band-corners`, doc/data/band.csv):

![Conversion gain over the band](band.png)

Harmonic response of the paths and pairs, model with the plan's first-cut parameters (`make model-harmonics`). Only k = 3 (mod 6) reaches the output:

![Harmonic response](model_harmonics.png)

Differential output after pd falls, whole macro at tt and f_LO 0.7 GHz (`make wakeup-data`). The tails come on at about 12 ns and the output steps to about -72 mV while the counter is still held. The counter is released at about 36 ns, and the IF tone is at its settled amplitude within the next IF period:

![Wake-up](wakeup.png)

Supply-ripple rejection at each corner, 20 mV pp at 100 MHz on vdd (`make ripple-data`):

![Supply-ripple rejection](ripple.png)

Input reflection at the three band points (`make match-data`):

![Input match](match.png)

The drawn core (`make layout-png`, doc/layout.md):

![Core layout](hf_core_layout.png)

## Known limits

These figures are open and stand in the pending list with their reasons:

- The image rejection at 14 f_LO + IF is below 25 dB in many mismatch samples, and in every sample at the slow corner, because the falling-edge timing of the six phases spreads by about 3 ps (sigma) at tt and 6 ps at slow.
- The model reads 3.4 dB above the transistors at the slow corner.
- At the slow corner the clock divides up to 4.4 GHz, so f_LO above about 0.73 GHz does not work there, and S11 reaches -7.8 dB at 10.5 GHz.
- The noise figure estimate is 16.3 dB at tt and 16.2 dB at fast, against a 16 dB aim.
