#!/bin/sh
# Sequencer through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}
[ "$cores" -gt 4 ] && cores=4
mkdir -p "$work"
cd "$work"

# Run the flow from synthesis to the final GDS
echo "flow: running ORFS for ihp-sg13g2 in $work on $cores cores"
results=$work/results/ihp-sg13g2/hf_sequencer/base
flow() {
    target=$1
    shift
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" "$@" "$target" >"$work/make_$target.log" 2>&1 || {
        tail -30 "$work/make_$target.log"
        echo "flow: make $target failed (see $work/make_$target.log)" >&2
        exit 1
    }
    echo "flow: make $target done"
}
flow finish
flow gds

# Add Activ, GatPoly and metal filler to the final GDS
cp "$results/6_final.gds" "$results/6_final_unfilled.gds"
"$PYTHON_EXE" "$root/flow/density_fill.py" "$results/6_final_unfilled.gds" "$results/6_final.gds" || {
    echo "flow: density fill failed" >&2
    exit 1
}

# Check the filled GDS with the flow's DRC
# The merge ahead of 6_final.gds always reruns (its check-klayout step is phony) and
# would overwrite the filler, so make is told to take 6_final.gds as it stands.
flow drc -o "$results/6_final.gds"

# Count violations and time the final layout at each corner
tclsh "$root/flow/figures.tcl" "$work"
