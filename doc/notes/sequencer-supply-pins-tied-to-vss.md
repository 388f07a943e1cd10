# Sequencer cells with VDD tied to vss

## Cause

The supply ports were added with `add -inout vdd hf_sequencer`. The add command takes a width after the name, so it read the module name as the width and the selection was lost. Both supply wires ended up as one net, and every cell's VDD pin was written as vss. Yosys gave no error.

## Fix

The script now passes the width (`add -inout vdd 1 hf_sequencer`). It also checks every written instance against the kit's `.subckt` line (pin count) and requires `vdd vss` as its last two nodes, deleting the netlist and failing otherwise.

## Run

`TMPDIR=/tmp yosys -q -c scripts/sequencer.tcl`, then reading spice/hf_sequencer.spice, in which every instance ended in `vss vss`.
