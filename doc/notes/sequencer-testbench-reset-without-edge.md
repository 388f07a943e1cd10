# Sequencer testbench never reset the RTL

## Cause

tests/sequencer_tb.sv first declared `logic pd = 1'b1`. A declaration initialiser makes no posedge at time 0, so the asynchronous reset of `always_ff @(posedge seq_clk or posedge pd)` never ran. Every flop stayed X, the four reset checks failed, pre_en stayed X, the clock model never started, and the run hung until it was stopped by hand.

## Fix

pd starts at X and is driven to 1 at 1 ps, which is a posedge. The reset test then checks the exact reset values with `===`, so an output left at X still fails it.

## Run

`make -f rtl/sequencer.mk sequencer_test` (four reset failures printed, then no further output).
