# Sequencer testbench missed a done flop that is not sticky

## Cause

The first clock model stopped seq_clk before the next rising edge after pre_en fell. The done flop was then never clocked again, and an RTL copy in which done was only set for one cycle (`done <= last`) passed every check. The real prescaler stops through its forced enable a few clk cycles late, so the sequencer can see one more seq_clk edge.

## Fix

The model gives one more rising edge after pre_en falls (LAG = 1) before it stops seq_clk, and the wake-up checks count that edge. The same copy now fails 170 checks, and the committed RTL passes all 355.

## Run

`make -f rtl/sequencer.mk sequencer_test` and the testbench run against scratch copies of rtl/hf_sequencer.sv with single changes (non-sticky done, pre_en from the count, bias_en from armed alone, cnt_rst_n gated by armed, first toggling freely, count reset to 1). Every copy fails.
