# Sequencer check failed on undriven outputs

## Cause

`check -assert` ran straight after abc, before any module for the kit cells was in the design. Yosys then cannot tell the cells' outputs from their inputs, so it reported bias_en, pre_en and done as used with no driver and stopped the flow.

## Fix

The script reads the generated cell stubs (ports in the order of the kit's SPICE subcircuits, directions from the Liberty file) before `check -assert`. The check now passes with no warning.

## Run

`TMPDIR=/tmp yosys -q -c scripts/sequencer.tcl`.
