#!/usr/bin/env bash
# =============================================================================
# run_smoke.sh  Build and run the ls_ctrl smoke testbench
# =============================================================================

set -u

cd "$(dirname "$0")/../.." || exit 2

build_dir=build/ctrl_smoke
log="$build_dir/ls_ctrl_smoke.log"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_smoke: $tool not found" >&2
        exit 2
    fi
done

mkdir -p "$build_dir" || exit 2
rm -f "$build_dir/ls_ctrl_smoke.vvp" "$log"

# Build
if ! iverilog -g2012 -Wall -o "$build_dir/ls_ctrl_smoke.vvp" \
        rtl/ls_ctrl.sv tests/ctrl/ls_ctrl_smoke_tb.sv; then
    echo "run_smoke: compile failed" >&2
    exit 1
fi

# Run
vvp -n "$build_dir/ls_ctrl_smoke.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "run_smoke: vvp exited with $status" >&2
    exit 1
fi

# Verdict
result=$(grep -E '^ctrl_smoke: [0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
if [ -z "$result" ]; then
    echo "run_smoke: no result line" >&2
    exit 1
fi
read -r passed failed < <(echo "$result" | sed -E 's/^ctrl_smoke: ([0-9]+) passed, ([0-9]+) failed$/\1 \2/')
if [ "$failed" -ne 0 ] || [ "$passed" -eq 0 ]; then
    exit 1
fi
exit 0
