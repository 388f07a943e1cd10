#!/bin/sh
# Sequencer through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}
[ "$cores" -gt 4 ] && cores=4
mkdir -p "$work"
cd "$work"

# Run the flow from synthesis to the final report, then the flow's DRC
echo "flow: running ORFS for ihp-sg13g2 in $work on $cores cores"
for target in finish drc; do
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" $target >"$work/make_$target.log" 2>&1 || {
        tail -30 "$work/make_$target.log"
        echo "flow: make $target failed (see $work/make_$target.log)" >&2
        exit 1
    }
    echo "flow: make $target done"
done

# Count violations and time the final layout at each corner
tclsh "$root/flow/figures.tcl" "$work"
