#!/usr/bin/env bash
# ibahold_ctrl Verilator bench

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_bench}
mkdir -p "$work" || exit 1

# lint the logic, then build the bench
echo "ctrl_bench: building in $work"
if ! verilator --lint-only -Wall "$root/rtl/ibahold_ctrl.sv" >"$work/lint.log" 2>&1; then
    cat "$work/lint.log"
    echo "ctrl_bench: lint of the logic failed" >&2
    exit 1
fi
if ! verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2 \
        --top-module ctrl_bench --Mdir "$work/obj" -o ctrl_bench \
        "$root/rtl/ibahold_ctrl.sv" "$root/benches/ctrl/ctrl_bench.sv" \
        >"$work/build.log" 2>&1; then
    cat "$work/build.log"
    echo "ctrl_bench: the build failed" >&2
    exit 1
fi

# run
echo "ctrl_bench: running"
"$work/obj/ctrl_bench" >"$work/sim.log" 2>&1
status=$?
cat "$work/sim.log"
if [ "$status" -ne 0 ]; then
    echo "ctrl_bench: the simulation exited with status $status" >&2
    exit 1
fi

# require exactly one result line
count=$(grep -c -E '^failures = [0-9]+$' "$work/sim.log")
if [ "$count" -ne 1 ]; then
    echo "ctrl_bench: expected one line 'failures = N', found $count" >&2
    exit 1
fi
