# Gate edges of a short phase at the slow corner

## Cause

The model's gate edges were first taken at 10, 50 and 90 % of one level for all six phases, the peak of ph1. In slow sample 3 of model_mismatch, ph4 peaked at only 0.79 to 0.89 V in the last two LO periods, against about 1.05 V for the others. It never crossed 90 % of that level in the last period, so the nearest crossing came from an earlier period, the rise time came out negative and the model refused its parameter file (CI run of commit 43d9f94).

## Fix

benches/model_params.tcl now measures every pulse against its own peak and refuses a rise, fall or width that is not positive and shorter than half a period. The model takes each gate's own level (gate1_v to gate6_v). The 12 slow samples then all give a figure, from 3.9 to 24.3 dB (CI run of commit b001527).
