# Sequencer netlist written without its .subckt line

## Cause

`hierarchy -top hf_sequencer` sets the top attribute on the module. write_spice writes a module that carries this attribute as bare top-level instances, with no `.SUBCKT hf_sequencer` and no `.ENDS`, so no deck could instantiate it.

## Fix

scripts/sequencer.tcl removes the attribute (`setattr -mod -unset top hf_sequencer`) just before write_spice. The netlist now opens with `.SUBCKT hf_sequencer seq_clk pd bias_en cnt_rst_n pre_en ready vdd vss`.

## Run

`TMPDIR=/tmp yosys -q -c scripts/sequencer.tcl` and reading its output.
