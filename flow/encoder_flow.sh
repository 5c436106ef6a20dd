#!/usr/bin/env bash
# ============================================================================
# encoder_flow.sh   Encoder through ORFS, then router and slack figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/encoder_flow
platform=ihp-sg13g2
design=latif_encoder

fail() { echo "encoder_flow: $*" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold an ORFS flow"
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# ----------------------------------------------------------------------------
# Flow from RTL to the routed design
# ----------------------------------------------------------------------------

# ORFS is run in place, so every output goes under WORK_HOME.
rm -rf "$work"
mkdir -p "$work"
root=$(pwd)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        NUM_CORES=2 >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "ORFS stopped; see $work/flow.log"
fi

results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# ----------------------------------------------------------------------------
# Router violations
# ----------------------------------------------------------------------------

metric() {
    python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" 2>/dev/null
}

# The detailed router's count after its last iteration
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || true
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.json"

# Cells and area, for the log
for key in finish__design__instance__count__stdcell finish__design__instance__area__stdcell finish__design__core__area; do
    echo "$key = $(metric "$logs/6_report.json" "$key")" >>"$work/flow.log"
done

# ----------------------------------------------------------------------------
# Slack at each Liberty corner, one corner at a time
# ----------------------------------------------------------------------------

lib=$FLOW_HOME/platforms/$platform/lib
declare -A liberty=(
    [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)

figures=$work/figures.txt
: >"$figures"
for corner in slow fast; do
    [ -f "${liberty[$corner]}" ] || fail "missing ${liberty[$corner]}"
    if ! LATIF_CORNER=$corner LATIF_LIBERTY=${liberty[$corner]} LATIF_ODB=$results/6_final.odb \
            LATIF_SPEF=$results/6_final.spef LATIF_SDC=flow/latif_encoder.sdc LATIF_OUT=$work/sta_$corner \
            openroad -no_init -exit flow/encoder_sta.tcl >"$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "STA stopped at the $corner corner; see $work/sta_$corner.log"
    fi
    cat "$work/sta_$corner/slack.txt" >>"$figures"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

echo "router_violations = $violations"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    value=$(sed -nE "s/^$name = (-?[0-9]+\.[0-9]+)$/\1/p" "$figures")
    [ -n "$value" ] || fail "no finite $name in $figures"
    echo "$name = $value"
done
