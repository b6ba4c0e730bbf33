#!/usr/bin/env bash
# Sequencer flow bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/seq_flow
config=$root/flow/gl_sequencer/config.mk

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# Check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done

# Keep TMPDIR short, because yosys-abc hangs under a long one when TERM is unset
export TMPDIR=/tmp

flow() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" NUM_CORES=2 "$@"
}

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"
echo "run.sh: flow of rtl/gl_sequencer.sv in build/seq_flow, log in build/seq_flow/flow.log"

# Run the flow one stage at a time
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "run.sh: stage $stage, $(( $(date +%s) - start )) s"
    if ! flow "$stage" >> "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "stage $stage failed"
    fi
done
echo "run.sh: flow finished in $(( $(date +%s) - start )) s"

# Find the flow's outputs and corners
value() {
    flow -s "print-$1" | sed -n "s/^$1: //p"
}
results=$work/$(value RESULTS_DIR)
logs=$work/$(value LOG_DIR)
corners=$(value CORNERS)
for corner in slow fast; do
    [[ " $corners " == *" $corner "* ]] || fail "the flow's CORNERS ($corners) lack $corner"
done

# Time each corner in a session of its own
reports=()
for corner in $corners; do
    echo "run.sh: timing corner $corner"
    liberty=$(value "${corner^^}_LIB_FILES")
    [ -n "$liberty" ] || fail "no Liberty for corner $corner"
    report=$work/timing.$corner.rpt
    if ! TIMING_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=$liberty \
            openroad -no_init -exit "$root/flow/gl_sequencer/corner_timing.tcl" > "$report" 2>&1; then
        tail -n 30 "$report" >&2
        fail "timing of corner $corner failed"
    fi
    reports+=(--corner "$corner" "$report")
done

# Print the figures
python3 "$root/flow/figures.py" --route "$logs/5_2_route.json" "${reports[@]}" || fail "the figures cannot be read"
echo "run.sh: done"
