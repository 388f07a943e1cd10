# Path capacitor too large for the 15th harmonic

## Seen

With the first-cut sizes (switch 12 um, path capacitor 1 pF) and bench phase sources, each path capacitor held 0.58 mV of IF for a 6.3 mV source, and the conversion gain was 0.4 dB at tt.

## Cause

The path is a track-and-hold only while its RC is well below the on-time. With about 110 ohm of source and switch, 1.14 pF including the transconductor's gate, and an on-time shortened by the non-overlap gap to about 200 ps, the capacitor averages the 10.5 GHz input over its window rather than following it. A direct integration of one ideal switched-RC path at these values gives 0.116 of the source EMF, against 0.170 at 100 ohm, 1 pF and a full T_LO/6 window.

## Fix

The path capacitor went to 0.4 pF (four 0.1 pF units) and the switch to 16 um. With the transconductor's gate the path now sees about 0.6 pF. The same bench gave 1.71 mV on each path capacitor and 10.4 dB of conversion gain at tt. The match was retuned for the new switch node impedance.
