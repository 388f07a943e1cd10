# Wake-up sequencer

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SEQUENCER_SPICE := spice/hf_sequencer.spice
SEQUENCER_TB := build/sequencer/sequencer_tb.vvp

.PHONY: sequencer sequencer_test

sequencer: $(SEQUENCER_SPICE)

# Synthesise to kit cells and write SPICE
$(SEQUENCER_SPICE): rtl/hf_sequencer.sv scripts/sequencer.tcl
	@mkdir -p build/sequencer spice
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c scripts/sequencer.tcl

# Run the self-checking RTL testbench in Icarus
sequencer_test: rtl/hf_sequencer.sv tests/sequencer_tb.sv
	@mkdir -p build/sequencer
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQUENCER_TB) -s sequencer_tb tests/sequencer_tb.sv rtl/hf_sequencer.sv
	vvp -n $(SEQUENCER_TB)
