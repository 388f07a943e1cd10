# Sequencer testbench hung with seq_clk high

## Cause

The clock model in tests/sequencer_tb.sv toggled seq_clk only while the bench's run flag was set. The test that asserts pd halfway through the count clears the flag half a period after a rising edge, so seq_clk stayed high and the following `wait (!seq_clk)` never returned. The run ended only at the 20 us watchdog.

## Fix

The clock model always finishes a high phase (`... || seq_clk`), so the clock stops low as the prescaler does. The watchdog stays, so that any later hang still ends the run with a failure.

## Run

`make -f rtl/sequencer.mk sequencer_test`, which ended at the watchdog with 21 checks passed and the timeout counted as a failure.
