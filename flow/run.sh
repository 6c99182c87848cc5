#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the installed ORFS flow}"
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# every run starts clean, since the flow's make rules do not track config.mk or the report hook
rm -rf "$work"
mkdir -p "$work"

# the flow's lvs target fails as installed, so the run ends at the final report
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the ORFS flow failed, see $work/flow.log" >&2
    exit 1
}

python3 "$root/flow/results.py" "$work"
