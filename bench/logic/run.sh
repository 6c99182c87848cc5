#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$PWD}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
cd "$work"

"$iverilog" -g2012 -o tap_control_tb.vvp "$root/bench/logic/tap_control_tb.sv" "$root/rtl/tap_control.sv"

# vvp keeps its own exit status, so a crash is not read as a count
status=0
"$vvp" -n tap_control_tb.vvp > logic.log 2>&1 || status=$?
grep -v '^failures = ' logic.log || true
if [ "$status" -ne 0 ]; then
    echo "logic: vvp exited with status $status" >&2
    exit 1
fi

# exactly one summary line, or the run did not finish
summary=$(grep -E '^failures = [0-9]+$' logic.log || true)
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
    echo "logic: no single 'failures = N' line in logic.log" >&2
    exit 1
fi
echo "$summary"
