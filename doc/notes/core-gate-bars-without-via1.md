# Gate bars of the generated devices without via1

## Seen

The first draw of the NOR last stages failed the kit's KLayout DRC deck on two rules, 12 times each, at the hold NMOS (MNS, one finger of 1 um) of every half-cell: M1.d (Metal1 area at least 0.09 um2) at its bottom gate bar, and M2.d (Metal2 area at least 0.144 um2) at its drain strip.

## Cause

With viagate 0, Magic's generator draws every gate bar 0.16 um tall instead of 0.21 um. On a one-finger device of 1 um the bar is 0.51 um long, which gives 0.08 um2 of Metal1. The script leads the hold NMOS's gate out from its top bar only, so nothing widened the bottom one.

With viadrn 70, the drain strip of that device gets 0.2 um by 0.69 um of Metal2 (0.138 um2). With viadrn 100 it reaches 0.94 um, which ends 0.105 um from the Metal2 pad of the via on the top gate bar (M2.b needs 0.21 um).

The generator behaves the same way on the two-finger devices. With viagate 0 and full coverage, the strips' Metal2 runs to 1.97 um from the centre of a 4 um finger, 0.105 um from a pad on the gate bar. The script asks for 80 to 90 % coverage on every strip next to a contacted gate bar, which stops that before it shows in DRC.

## Fix

The script widens the bare bottom bar of the hold NMOS to 0.21 um on Metal1 (0.107 um2) and adds a Metal2 pad of 0.26 um by 0.6 um (0.156 um2) over its drain strip, 0.275 um clear of the gate pad. The deck then finds no violation. Every gate bar that carries a via is widened to 0.21 um as well, because a 0.19 um via1 needs 0.01 um of Metal1 around it (V1.c).

## Run

`signoff run signoff/hf_core.toml --only drc` on the first draw of layout/hf_core.tcl (not committed), and again on commit 9706f35, which is clean.
