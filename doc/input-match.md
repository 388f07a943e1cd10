# Input match

The RF port is matched to 50 ohm by a tapped coil and an L-match into the switch node sw (architecture, the match paragraph). Its reflection depends on the switches, so it is measured with the clock running, on the analog top with the extracted core, as in the conversion bench.

## How S11 is measured

The match bench (benches/match.tcl) runs benches/match.spice three times, at f_LO 0.6, 0.7 and 0.8 GHz, with RF = 15 f_LO + f_LO/20 (9.03, 10.535 and 12.04 GHz). ngspice has no periodic analysis, so each run is a transient. A -30 dBm tone drives rf_in from 50 ohm, and a sense source gives the port current. The window is the last IF period (20 LO periods), which starts 6 ns after the counter is released and holds whole periods of RF, LO and IF.

The incident and reflected waves are a = (v + 50 i)/2 and b = (v - 50 i)/2, and S11 is the ratio of their RF bins. The switches throw 15 f_LO and the image at 15 f_LO - IF back onto the port, so the bins lie only IF apart and a window of whole IF periods keeps them apart. A run gives no figure unless:

- the incident wave is within 2 % of half the source EMF,
- the bins of b at 15 f_LO ± 2 IF, which hold no product of the tone, are 20 dB below b or 40 dB below a, so that LO kickback still settling does not leak into the RF bin,
- phase 1 rises once in each of the window's 20 LO periods, one LO period apart within 2 %.

The bench prints s11_9g_db, s11_10g5_db and s11_12g_db, and s11_db as the worst of them for the input_match row (at most -10 dB). A tone that fails is reported after the others have printed, and the bench then exits with an error. Each run costs 130 to 220 s of ngspice analysis, so the three take 7.5 to 10 minutes of CPU (454 s at slow, 512 s at tt, 584 s at fast).

Moving the window 2 ns earlier changed S11 at tt and 10.535 GHz by 0.004 dB, and 4 ns earlier by 0.27 dB.

## Results

From `signoff sim signoff/hamlet_fold.toml match --corner C`, commit ed9fabe, extracted core:

| Corner | 9.03 GHz | 10.535 GHz | 12.04 GHz | s11_db |
|---|---|---|---|---|
| tt | -29.4 dB | -22.4 dB | -22.2 dB | -22.2 dB |
| slow | -10.8 dB | -7.8 dB | no figure | none |
| fast | -19.5 dB | -23.0 dB | -26.5 dB | -19.5 dB |

The row is missed at slow. At 10.535 GHz the port is capacitive there (42.6 - j40.6 ohm), because the switches conduct less on ss devices at 1.08 V and the phase gap is wider. At 12.04 GHz the ring does not divide at slow, so the bench gives no figure. The note "Input match at the slow corner" gives the probes and the options for a retune.
