# Input match at the slow corner

## Seen

The match bench (S11 from the port's waves, clock running, extracted core) meets the input_match row of -10 dB at tt and fast but misses it at slow. At 10.535 GHz the port reads 42.6 - j40.6 ohm.

| Corner | 9.03 GHz | 10.535 GHz | 12.04 GHz |
|---|---|---|---|
| tt | -29.4 dB | -22.4 dB | -22.2 dB |
| slow | -10.8 dB | -7.8 dB | no figure |
| fast | -19.5 dB | -23.0 dB | -26.5 dB |

At slow and 12.04 GHz (f_LO 0.8 GHz, clk 4.8 GHz) the ring does not divide, phase 1 never rises in the window, and the bench gives no figure. This is the clock margin at slow that the pending list already carries (clock_margin_slow), not a fault of the match.

## Cause

The L-match was tuned for the switch node as the running switches present it at tt. At slow the switches conduct less. Their gate swing is 1.08 V on ss devices, and the phase gap grows from 13.1 ps at tt to 44.6 ps at slow (phases bench, CI run of commit cb47057), so for about a fifth of each LO period no switch is on and sw sees only the shunt coil, the core's 80 fF and the switch junctions. The port then turns capacitive.

Single-setting probes of the 10.535 GHz run at slow, each with one part of the corner set back to typical, show that the switch side sets it and the capacitor corner does not:

| Probe at slow, 10.535 GHz | S11 |
|---|---|
| slow as it stands | -7.8 dB |
| MIM and wire capacitors at cap_typ | -8.7 dB |
| 27 C in place of -40 C | -7.4 dB |
| tt MOS models | -12.6 dB |
| 1.2 V in place of 1.08 V | -15.8 dB |

The 25 fF that the schematic had estimated for the route from the core to the match (in no simulation since the core was drawn) does not cause the miss. Added to sw, it moved S11 at 10.535 GHz from -22.4 to -25.7 dB at tt and from -7.8 to -8.6 dB at slow.

## Fix

Not made here, because a retune of the match is a design decision. The match can be centred between the tt and slow switch impedances (the tt figures leave more than 12 dB of margin), or the slow corner's switch conductance can be raised by a smaller phase gap at slow or a lower on-resistance. Any change to the switch moves the conversion gain as well, so the conversion and match benches must be rerun together.

The figures come from `signoff sim signoff/hamlet_fold.toml match` at each corner on commit ed9fabe. The probes are scratch copies of the slow and tt 10.535 GHz decks in build/, not committed.
