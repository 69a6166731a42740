#!/usr/bin/env bash
# ==========================================================================
# run_flow.sh : controller through the stock ORFS flow
# ==========================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
base=ihp-sg13g2/ls_ctrl/base
lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------
# Tools
# --------------------------------------------------------------------------
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"
[ -d "$lib" ] || fail "no sg13g2_stdcell Liberty under $lib"

# --------------------------------------------------------------------------
# Flow, from a clean folder
# --------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/timing"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work") \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS flow failed, see build/flow/flow.log"
fi
echo "ORFS flow finished in $(( $(date +%s) - start )) s"

# --------------------------------------------------------------------------
# Timing of the routed design, one corner a run
# --------------------------------------------------------------------------
# The slack is timed by OpenSTA on 6_final.odb in one run for each
# corner, with only that corner's Liberty loaded, rather than read from the
# flow's final report. Wires are extracted afresh with the flow's rules and
# scaled by 1.1 for the slow corner and 0.9 for the fast one.
for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib scale=1.1 ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.9 ;;
    esac
    if ! LS_CORNER=$corner LS_LIB=$lib/$liberty LS_RC_SCALE=$scale \
            LS_RESULTS=$work/results/$base LS_SDC=$root/flow/constraint.sdc \
            LS_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
            LS_OUT=$work/timing \
            openroad -exit -no_init -no_splash -threads 2 "$root/flow/final_timing.tcl" \
            > "$work/timing/$corner.log" 2>&1; then
        tail -n 20 "$work/timing/$corner.log" >&2
        fail "timing at the $corner corner failed, see build/flow/timing/$corner.log"
    fi
done

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
python3 "$root/flow/figures.py" "$work/timing" \
    "$work/logs/$base/5_2_route.log" "$work/reports/$base/5_route_drc.rpt"
