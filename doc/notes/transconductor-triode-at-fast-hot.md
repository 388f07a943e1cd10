# Transconductor pair in triode at the fast corner and 85 C

## Seen

Conversion gain at the fast corner and 85 C was 3.97 dB (signoff sim conversion --corner fast, temp=85), against 11.4 dB at -40 C. A run of the signal path with bench phase sources split it up: the path capacitors held 1.55 mV each at fast and 85 C against 1.71 mV at tt, but the transconductors' gain fell from 1.06 to 0.54.

## Cause

The pair's gates sit at 0 V, so its common source is only one V_SG above ground, and the drains sit at the output common mode of about 0.25 V. At the fast corner and 85 C the PMOS threshold is low, the common source dropped near 0.38 V and the pair was pushed towards triode. The n-well on the common source gave no body effect to help.

## Fix

The pair's n-well moved to vdd. The reverse body bias raises |V_T| by about 0.1 V, which lifts the common source and keeps the pair saturated. A sweep of the three pairs into the shared load (.ac at 35 MHz, fast corner) gave a gain per pair of 0.94 at 85 C with the n-well on vdd, against 0.69 with it on the common source. With bench phases, the fast corner at 85 C went from 3.9 dB to 8.6 dB. The load resistor was not changed.
