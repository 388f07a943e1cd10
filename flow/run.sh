#!/bin/sh
# Sequencer through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}
[ "$cores" -gt 4 ] && cores=4
mkdir -p "$work"
cd "$work"

# Run the flow from synthesis to the final report
echo "flow: running ORFS for ihp-sg13g2 in $work on $cores cores"
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" "$1" >"$work/make_$1.log" 2>&1 || {
        tail -30 "$work/make_$1.log"
        echo "flow: make $1 failed (see $work/make_$1.log)" >&2
        exit 1
    }
    echo "flow: make $1 done"
}
flow finish

# Add Activ, GatPoly and metal filler to the final GDS, then run the flow's DRC on it
results=$work/results/ihp-sg13g2/hf_sequencer/base
cp "$results/6_final.gds" "$results/6_final_unfilled.gds"
"$PYTHON_EXE" "$root/flow/density_fill.py" "$results/6_final_unfilled.gds" "$results/6_final.gds" || {
    echo "flow: density fill failed" >&2
    exit 1
}
flow drc

# Count violations and time the final layout at each corner
tclsh "$root/flow/figures.tcl" "$work"
