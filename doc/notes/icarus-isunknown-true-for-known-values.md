# Icarus $isunknown is true for known values

## Cause

In Icarus Verilog 13.0, `$isunknown({a, b, c, d})` returned 1 with every bit at 0 or 1. The first sequencer testbench used it to catch unknown outputs and so reported unknowns at every output change, although the printed values were all known.

## Fix

tests/sequencer_tb.sv tests `(^{bias_en, cnt_rst_n, pre_en, ready}) === 1'bx` instead, which is X exactly when a bit is X or Z. Do not use $isunknown in Icarus testbenches.

## Run

A four-line module in Icarus 13.0 that prints `$isunknown` of four known bits (1) and of the same bits with one X (also 1).
