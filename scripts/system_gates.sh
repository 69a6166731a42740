#!/usr/bin/env bash
# ==========================================================================
# system_gates.sh : system bench on the routed controller's gates
# ==========================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/system_gates
scratch=$work/root
netlist=$root/build/flow/results/ihp-sg13g2/ls_ctrl/base/6_final.v
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "system_gates.sh: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
for tool in iverilog signoff tar; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$netlist" ] || fail "no routed netlist at $netlist: run make flow first"
[ -f "$root/build/gds/ls_core.gds" ] || fail "no build/gds/ls_core.gds: run make gds first"
for file in sg13g2_stdcell.v sg13g2_udp.v; do
    [ -f "$models/$file" ] || fail "no cell model $models/$file"
done

# --------------------------------------------------------------------------
# Scratch copy of the project
# --------------------------------------------------------------------------
# The bench reaches the controller through $ROOT/build/ls_ctrl.vvp, so it
# runs in a copy of the project whose build holds the gate-level model, and
# the project's own build keeps the RTL one.
rm -rf "$work"
mkdir -p "$scratch/build/gds"
tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$scratch" -xf -
cp "$root/build/gds/ls_core.gds" "$scratch/build/gds/"
cp "$netlist" "$work/6_final.v"

# --------------------------------------------------------------------------
# Gate-level model
# --------------------------------------------------------------------------
if ! iverilog -g2012 -s ls_ctrl_gates -o "$scratch/build/ls_ctrl.vvp" \
        "$root/sim/ls_ctrl_gates.v" "$work/6_final.v" \
        "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
        > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    fail "the gate-level model did not compile"
fi
echo "gate-level model: build/system_gates/root/build/ls_ctrl.vvp from $(sha1sum < "$work/6_final.v" | cut -c1-12) (6_final.v)"

# --------------------------------------------------------------------------
# System bench
# --------------------------------------------------------------------------
cd "$scratch"
signoff sim signoff/ledgersense.toml system --corner tt --samples 0 2>&1 | tee "$work/system.log"
