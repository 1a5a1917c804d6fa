#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
work=build/flow
logs=$work/logs/ihp-sg13g2/damrow_ctrl/base
start=$SECONDS

fail() {
    echo "flow: $*" >&2
    exit 1
}

# FRESH WORK TREE
rm -rf "$work"
mkdir -p "$work"

# RTL TO ROUTED LAYOUT
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" route > "$work/flow.log" 2>&1 || {
    tail -n 20 "$work/flow.log" >&2
    fail "the OpenROAD flow stopped, see $work/flow.log"
}

# ROUTING VIOLATIONS
violations=$(sed -n 's/^\s*"detailedroute__route__drc_errors": *\([0-9]\+\),\?$/\1/p' "$logs/5_2_route.json" 2>/dev/null || true)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.json"
figures=("route_violations = $violations")

# SLACK AT EACH CORNER
# One openroad session for each corner, so that no corner's latency leaks into the other's checks
for corner in slow fast; do
    log=$work/timing_$corner.log
    FLOW_CORNER=$corner openroad -exit -no_init -no_splash -threads 2 flow/time.tcl > "$log" 2>&1 || {
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped, see $log"
    }
    for check in setup hold; do
        line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log") \
            || fail "no $check slack in $log"
        figures+=("$line")
    done
done

grep -h "^pre gate:" "$work/timing_slow.log" >&2
printf '%s\n' "${figures[@]}"
echo "flow: done in $((SECONDS - start)) s" >&2
