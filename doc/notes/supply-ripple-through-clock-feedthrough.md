# Supply ripple through the clock feedthrough

## Seen

The ripple bench at tt gave 23.4 dB, then 6.1 dB after the load and transconductor changes, against the 30 dB limit. With the supply held equal in both runs up to the first ripple edge, it gave 27.0 dB (892 uV pp).

## Cause

Three things added up. The 6.1 dB run was a bench fault: the rippled run started 10 mV below the quiet one, the counter left reset on another clk edge, and the 3 f_LO clock feedthrough at the output (about 1.4 mV at 2.1 GHz) came out in the opposite phase, so the difference doubled it. The ripple source now starts at vdd in both runs. What remained was real: each supply edge gives a differential bump of about 300 uV that decays with the output time constant, and the feedthrough at 3 f_LO changes by about 100 uV with the supply level. Only harmonics at multiples of three survive the path differences, so the feedthrough of the switches' charge injection at 3 f_LO reaches the output in full and only the load pole filters it.

## Fix

A 5.4 pF cap_cmim across the outputs, which counts twice for differential signals, moves the differential pole from about 400 MHz to about 50 MHz. At tt the bench then gave 31.2 dB (550 uV pp) and the conversion gain went from 7.85 dB to 6.99 dB (both block runs of the sign-off decks at tt, f_LO 0.7 GHz).

The 5.4 pF capacitor no longer stands: it held the baseband below 100 MHz. The note "Supply ripple through the transconductor well" gives the load and the source fixes that replaced it.
