#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/run_ctrl}/ctrl_sim
model=$root/model/negpump.sv
mkdir -p "$work"
cd "$root"

if [ ! -f "$model" ]; then
    echo "ctrl_sim: pump model $model not found" >&2
    exit 1
fi

# compile
iverilog -g2012 -Wall -s ctrl_tb -o "$work/ctrl_tb.vvp" \
    rtl/negpump_ctrl.sv "$model" tb/ctrl_tb.sv > "$work/ctrl_tb.build.log" 2>&1 || {
    cat "$work/ctrl_tb.build.log" >&2
    exit 1
}
iverilog -g2012 -Wall -s ctrl_reset_tb -o "$work/ctrl_reset_tb.vvp" \
    rtl/negpump_ctrl.sv tb/ctrl_reset_tb.sv > "$work/ctrl_reset_tb.build.log" 2>&1 || {
    cat "$work/ctrl_reset_tb.build.log" >&2
    exit 1
}

# simulate
timeout 600 vvp -n "$work/ctrl_tb.vvp" > "$work/ctrl_tb.log" 2>&1
bench_status=$?
timeout 300 vvp -n "$work/ctrl_reset_tb.vvp" > "$work/ctrl_reset_tb.log" 2>&1
reset_status=$?

# a run that stops early prints no closing line, and counts as failed
bench_end=$(grep -E '^ctrl_tb end failures = [0-9]+$' "$work/ctrl_tb.log")
reset_end=$(grep -E '^ctrl_reset_tb end unknown_outputs = [0-9]+ failures = [0-9]+ samples = [0-9]+$' \
    "$work/ctrl_reset_tb.log")

if [ $bench_status -ne 0 ] || [ $(echo "$bench_end" | grep -c .) -ne 1 ]; then
    echo "ctrl_sim: ctrl_tb did not run to its end (exit $bench_status), see $work/ctrl_tb.log" >&2
    tail -n 20 "$work/ctrl_tb.log" >&2
    exit 1
fi
if [ $reset_status -ne 0 ] || [ $(echo "$reset_end" | grep -c .) -ne 1 ]; then
    echo "ctrl_sim: ctrl_reset_tb did not run to its end (exit $reset_status), see $work/ctrl_reset_tb.log" >&2
    tail -n 20 "$work/ctrl_reset_tb.log" >&2
    exit 1
fi

bench_failures=$(echo "$bench_end" | awk '{print $NF}')
read -r unknown reset_failures samples < <(echo "$reset_end" | awk '{print $5, $8, $11}')

if [ "$samples" -lt 1000 ]; then
    echo "ctrl_sim: the reset test took only $samples samples" >&2
    exit 1
fi

cat "$work/ctrl_tb.log" "$work/ctrl_reset_tb.log" >&2
echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown"
