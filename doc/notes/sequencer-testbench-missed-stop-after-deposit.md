# Sequencer testbench missed stops after a deposited state

## Cause

The testbench's watcher, which counts a stopped seq_clk with bias_en or cnt_rst_n still low, runs only when an output changes. In the 64-state start, consecutive states that leave the outputs unchanged raised no event. With bias_en decoded from armed alone, the first state with done set and armed clear was counted, and the other 15 such states were not.

## Fix

Each state of the 64-state start now checks the outputs right after the deposit as well as the watcher's count over its run. The same faulty copy fails the seq_clk check in all 16 states (33 failed checks in all), and the committed RTL passes all 420.

## Run

`SIGNOFF_DIR=out tclsh benches/sequencer.tcl` on a copy of the project with tests/faults/logic_bias_from_armed.patch applied, before and after the change; `make sequencer_test` on the committed RTL.
