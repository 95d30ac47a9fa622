#!/usr/bin/env bash
# ibahold_ctrl reset test in Icarus

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_reset}
mkdir -p "$work" || exit 1

# build
echo "ctrl_reset: building in $work"
if ! iverilog -g2012 -Wall -Wno-timescale -s ctrl_reset -o "$work/ctrl_reset.vvp" \
        "$root/benches/ctrl/ctrl_reset.sv" "$root/rtl/ibahold_ctrl.sv" >"$work/build.log" 2>&1; then
    cat "$work/build.log"
    echo "ctrl_reset: the build failed" >&2
    exit 1
fi
cat "$work/build.log"

# run
echo "ctrl_reset: running"
vvp -n "$work/ctrl_reset.vvp" >"$work/sim.log" 2>&1
status=$?
cat "$work/sim.log"
if [ "$status" -ne 0 ]; then
    echo "ctrl_reset: the simulation exited with status $status" >&2
    exit 1
fi

# require exactly one result line
count=$(grep -c -E '^unknown_outputs = [0-9]+$' "$work/sim.log")
if [ "$count" -ne 1 ]; then
    echo "ctrl_reset: expected one line 'unknown_outputs = N', found $count" >&2
    exit 1
fi
