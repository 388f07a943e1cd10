# Real-number model

MODEL_SOURCES := model/complex_math.sv model/hamlet_fold_model.sv

.PHONY: model model_test model-harmonics model-rejection model-compression

# Compile the model
model: build/model/hamlet_fold_model.vvp

build/model/hamlet_fold_model.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# Run the known-answer, pairing and parameter-file tests
model_test:
	tclsh tests/model_test.tcl

# Sweep the model at the locked corners and plot into doc/
model-harmonics:
	tclsh scripts/model_targets.tcl harmonics

model-rejection:
	tclsh scripts/model_targets.tcl rejection

model-compression:
	tclsh scripts/model_targets.tcl compression
