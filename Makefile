# hamlet-fold build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := hf_core hf_squarer hf_tspc hf_tspc_set hf_clock_gate hf_prescaler_gate hf_edge_driver hf_steer hf_gm hf_load hf_bias hf_supply_filter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
PYTHON_EXE ?= python3
JOBS ?= 2
SIM_FLAGS ?=

# Stop before any rule runs when the kit is missing, because xschem then writes
# an empty log and make reports only the first file that it could not build
KIT_FREE_GOALS := clean plots model model_test model-harmonics model-rejection model-compression sequencer_test
ifneq ($(filter-out $(KIT_FREE_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no $(PDK) kit. Set PDK_ROOT to the folder that contains $(PDK))
endif
endif

.PHONY: all netlists block test conversion band-corners match-data ripple-data wakeup-data plots clock-sweep clock-release crossed-corners lo-power layout layout-png clean

all: netlists sequencer build/powerdown_ic.spice build/layout/hf_core.gds

include rtl/sequencer.mk
include model/model.mk

netlists: $(NETLISTS)

# Netlist each leaf cell with its own .subckt line, ports in symbol order
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $< >build/netlist/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.xschem.log)"; rm -f $@; exit 1; }

# Start every node of the clock path at mid-rail in the power-down bench
build/powerdown_ic.spice: scripts/powerdown_ic.tcl spice/hf_clockgen.spice $(NETLISTS)
	tclsh scripts/powerdown_ic.tcl $@ xdut.xanalog spice/hf_clockgen.spice $(NETLISTS)

# Run one block testbench at one corner: make block BENCH=benches/blocks/tspc_speed.spice CORNER=slow
block: $(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell).sch),build/netlist/$(cell).spice))
	tclsh scripts/blocksim.tcl $(CORNER) $(BENCH)

# Sweep the clock generator over clk, and release it at eight offsets from a clk edge, at every corner
clock-sweep: netlists
	tclsh scripts/sweep.tcl frequency -jobs $(JOBS)

clock-release: netlists
	tclsh scripts/sweep.tcl release -jobs $(JOBS)

# Run each block's shortest testbench at the crossed corners
crossed-corners: netlists
	tclsh scripts/sweep.tcl crossed -jobs $(JOBS)

# Sweep the available LO power at tt, slow and fast, each run judged by the ring check
lo-power: netlists
	tclsh scripts/sweep.tcl lopower -jobs $(JOBS)

# Run the conversion bench at the typical corner, one signoff sim per point, JOBS at a time
# Each point is a run of its own because signoff sim prints nothing until its last run ends.
# The points are those of band_gain, conversion_gain and active_power at tt. signoff sim then
# judges every row at the point that --at gives, active_power at 0.8 GHz among them, so its exit
# status is not the rows' verdict: a point fails here only when it gives no gain figure, and
# signoff run judges the rows.
CONVERSION_POINTS := 0.6GHz_27C 0.7GHz_27C 0.8GHz_27C 0.7GHz_-40C 0.7GHz_85C
CONVERSION_LOGS := $(CONVERSION_POINTS:%=build/conversion/%.log)

conversion: all
	@rm -rf build/conversion
	@start=$$(date +%s); \
	echo "conversion: $(words $(CONVERSION_POINTS)) runs at tt, $(JOBS) at a time, each several minutes of one core"; \
	$(MAKE) --no-print-directory -j$(JOBS) $(CONVERSION_LOGS); \
	seconds=$$(( $$(date +%s) - start )); \
	echo "conversion: done in $$((seconds / 60)) min $$((seconds % 60)) s, logs and run folders in build/conversion"; \
	failed=0; \
	for point in $(CONVERSION_POINTS); do \
		grep -q '^conversion [^:]*:.*gain_db=' build/conversion/$$point.log 2>/dev/null || \
			{ echo "conversion: no gain figure at $$point, see build/conversion/$$point.log"; failed=1; }; \
	done; \
	exit $$failed

# Print the point's figures from signoff's own line, or its message when there are none
build/conversion/%.log:
	@mkdir -p build/conversion
	@flo=$$(echo $* | sed 's/GHz_.*//'); temp=$$(echo $* | sed 's/.*GHz_//; s/C$$//'); \
	start=$$(date +%s); \
	signoff sim -j 1 $(SIM_FLAGS) signoff/hamlet_fold.toml conversion --corner tt --at flo=$${flo}e9 --at temp=$$temp \
		--out build/conversion/$* >$@ 2>&1; \
	seconds=$$(( $$(date +%s) - start )); \
	line=$$(sed -n 's/^conversion [^:]*: //p' $@ | head -1); \
	figures=$$(echo "$$line" | grep -o 'gain_db=[^,]*\|power_mw=[^,]*' | paste -sd ' ' -); \
	echo "conversion: tt, f_LO $$flo GHz, $$temp C, $$((seconds / 60)) min $$((seconds % 60)) s: $${figures:-$${line:-no figures, see $@}}"

# Run the conversion bench over f_LO at every corner, JOBS runs at a time, and tabulate the gain
# Each run is held at its corner's own temperature, because the conversion row adds -40 and 85 C runs.
BAND_CORNERS := tt slow fast
BAND_FLO := 0.6 0.65 0.7 0.75 0.8
BAND_LOGS := $(foreach corner,$(BAND_CORNERS),$(foreach flo,$(BAND_FLO),build/band/band-$(corner)-$(flo).log))

band-corners: all
	$(MAKE) -j$(JOBS) $(BAND_LOGS)
	tclsh scripts/band_table.tcl doc/data/band.csv $(BAND_LOGS)

# A failed run leaves its log for the table, so the rule itself never fails
build/band/band-%.log: $(NETLISTS) build/layout/hf_core.gds benches/conversion.spice benches/stimulus.spice $(wildcard spice/*.spice)
	@mkdir -p build/band
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" >build/band/band-$*.commit
	@corner=$$(echo $* | cut -d- -f1); flo=$$(echo $* | cut -d- -f2); \
	case $$corner in tt) temp=27;; slow) temp=-40;; fast) temp=85;; esac; \
	echo "band: conversion at $$corner, $$temp C, f_LO $$flo GHz"; \
	signoff sim -j 1 $(SIM_FLAGS) signoff/hamlet_fold.toml conversion --corner $$corner --at flo=$${flo}e9 --at temp=$$temp \
		--out build/signoff/band-$* >$@ 2>&1 || echo "band: signoff sim exited with status $$?" >>$@

# Run one sign-off bench at one corner into build/signoff/BENCH-CORNER, its figures in the .log beside it
# The .commit file names the commit that the run started on, for the tables made from it. A failed run
# does not stop make, because its table keeps the failure.
build/signoff/%.log: $(NETLISTS) build/layout/hf_core.gds $(wildcard benches/*.spice benches/*.tcl spice/*.spice) scripts/measure.tcl signoff/hamlet_fold.toml
	@bench=$$(echo $* | sed 's/-[a-z_]*$$//'); corner=$$(echo $* | sed 's/.*-//'); \
	echo "run: $$bench at $$corner"; \
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" >build/signoff/$*.commit; \
	signoff sim -j 1 signoff/hamlet_fold.toml $$bench --corner $$corner --out build/signoff/$* >$@.part 2>&1; \
	status=$$?; mv $@.part $@; cat $@; echo "run: $* exited with status $$status"

# Tables for the datasheet plots, each from its own runs
match-data: build/signoff/match-tt.log build/signoff/match-slow.log build/signoff/match-fast.log
	tclsh scripts/plot_data.tcl match doc/data/match.csv $(^:.log=)

ripple-data: build/signoff/ripple-tt.log build/signoff/ripple-slow.log build/signoff/ripple-fast.log
	tclsh scripts/plot_data.tcl ripple doc/data/ripple.csv $(^:.log=)

wakeup-data: build/signoff/wakeup-tt.log
	tclsh scripts/plot_data.tcl wakeup doc/data/wakeup.csv $(^:.log=)

# Plot the committed tables into doc/
plots:
	sh scripts/plots.sh

# Draw the core with Magic and the kit's device generators
layout: build/layout/hf_core.gds

build/layout/hf_core.gds: layout/hf_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@if grep -q '^Error' build/layout/magic.log || ! test -s $@; then tail -20 build/layout/magic.log; rm -f $@; echo "magic wrote no $@"; exit 1; fi
	@grep '^hf_core:' build/layout/magic.log

# Picture of the core for the layout document
layout-png: build/layout/hf_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/hf_core_layout.png

# Run every project test
test: netlists sequencer
	tclsh tests/run.tcl

clean:
	rm -rf build
