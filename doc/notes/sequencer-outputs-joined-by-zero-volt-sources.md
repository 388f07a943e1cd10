# Sequencer outputs joined by 0 V sources

## Cause

In the RTL, ready and cnt_rst_n are the done flop's output itself. After mapping, the three ports share one net, and Yosys's write_spice joins such aliased nets with jumper elements. The first netlist in spice/hf_sequencer.spice therefore held `V0 done ready DC 0` and `V1 done cnt_rst_n DC 0`, two ideal sources inside the macro.

## Fix

scripts/sequencer.tcl runs `insbuf -buf sg13g2_buf_1 A X` after abc, so that every port which aliases another net is driven by its own kit buffer. The netlist now has no V element, and ready and cnt_rst_n each get a sg13g2_buf_1 (8 MOS in all).

## Run

`make -f rtl/sequencer.mk sequencer`, then reading spice/hf_sequencer.spice.
