#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/ctrl_flow
config=$root/flow/ctrl/config.mk

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "ctrl_flow: no OpenROAD flow at FLOW_HOME" >&2
    exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# flow
start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$config" \
    WORK_HOME="$work" \
    OBJECTS_DIR="$work/objects" \
    LOG_DIR="$work/logs" \
    REPORTS_DIR="$work/reports" \
    RESULTS_DIR="$work/results" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1
status=$?
echo "ctrl_flow: flow took $(( $(date +%s) - start )) s, log in $work/flow.log" >&2
if [ $status -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "ctrl_flow: flow failed (exit $status)" >&2
    exit 1
fi

# figures
python3 "$root/flow/ctrl/figures.py" "$work"
