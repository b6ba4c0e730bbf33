#!/usr/bin/env bash
# Sequencer testbench runner
set -euo pipefail

usage="usage: tests/sequencer/run.sh bench|reset"
bench=${1:-}
case "$bench" in
    bench)
        top=gl_sequencer_tb
        figure=failures
        ;;
    reset)
        top=gl_sequencer_reset_tb
        figure=unknown_outputs
        ;;
    *)
        echo "$usage" >&2
        exit 2
        ;;
esac

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/sequencer/$bench

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"

# Compile
echo "run.sh: compiling $top in build/sequencer/$bench"
if ! iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" \
        "$root/rtl/gl_sequencer.sv" "$root/tests/sequencer/$top.sv"; then
    echo "run.sh: compilation of $top failed" >&2
    exit 1
fi

# Simulate
echo "run.sh: simulating $top"
if ! (cd "$work" && vvp -n "$top.vvp") > "$work/simulation.log" 2>&1; then
    cat "$work/simulation.log"
    echo "run.sh: simulation of $top failed" >&2
    exit 1
fi
cat "$work/simulation.log"

# Require exactly one figure line
lines=$(grep -cE "^$figure = [0-9]+$" "$work/simulation.log" || true)
if [ "$lines" -ne 1 ]; then
    echo "run.sh: expected one '$figure' line from $top, found $lines" >&2
    exit 1
fi
echo "run.sh: $top finished"
