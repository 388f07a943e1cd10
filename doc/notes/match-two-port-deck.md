# Match two-port deck

## Cause

The first form of benches/model/twoport.spice measured the match's ABCD from two copies of hf_match, one with sw open and one with sw shorted, and computed the parameters in the control section. Two faults showed on the first run behind the header of a tt mismatch sample:

- Each copy draws its own mismatch of the match capacitor, so A and C came from one draw and B and D from another, and the two-port was no circuit at all.
- After the second `ac` of a frequency the vectors of the first run sit in an earlier plot and are not found. ngspice then read the name `c` as its constant for the speed of light, and the table held 2.99792E+08 in place of C without an error line.

## Fix

The deck now has one match between two sources. Each side is driven in turn with the other shorted, and each run writes its own row of Y parameters before the next `ac`, so no vector is used across plots. benches/model_params.tcl converts the rows to ABCD and refuses a table with a missing row or a word that is not a number. `echo` prints six significant digits, which is the precision of the table. The Thevenin at sw derived from the table at tt, 58.2338 + j24.9700 ohm and 0.991181 of the EMF, matches that of the former Thevenin deck (one match and the core from a 50 ohm port) behind the same header, 58.2336 + j24.9701 ohm and 0.991180, within 2e-6.
