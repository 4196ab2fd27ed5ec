#!/usr/bin/env bash
# OpenROAD flow of the calibration controller
set -euo pipefail

export PROJECT_ROOT="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$PROJECT_ROOT/build/flow}"
cores="${FLOW_CORES:-2}"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done

# Start from an empty work folder
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/orfs" "$work/timing" "$work/orfs.log"
mkdir -p "$work/orfs" "$work/timing"
cd "$work"

make_args=(-f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work/orfs"
           DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" NUM_CORES="$cores")

# Ask the flow for its folders and corner files
setting() {
    local value
    value="$(make -s "${make_args[@]}" "print-$1" 2> /dev/null | sed -n "s|^$1: ||p")"
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}
results="$(setting RESULTS_DIR)"
reports="$(setting REPORTS_DIR)"
logs="$(setting LOG_DIR)"
rcx_rules="$(setting RCX_RULES)"
slow_liberty="$(setting SLOW_LIB_FILES)"
fast_liberty="$(setting FAST_LIB_FILES)"

# Run the stock flow through routing
echo "flow: synthesis to detailed routing in $work/orfs on $cores cores"
start=$SECONDS
if ! make "${make_args[@]}" route > orfs.log 2>&1; then
    tail -n 40 orfs.log >&2
    fail "the OpenROAD flow stopped; see $work/orfs.log"
fi
echo "flow: routed in $((SECONDS - start)) s"
test -f "$results/5_route.odb" || fail "the flow wrote no 5_route.odb"

# Time the routed design at each Liberty corner on its own
for corner in slow fast; do
    liberty="${corner}_liberty"
    echo "flow: timing the routed design at the $corner corner"
    if ! TIMING_CORNER=$corner TIMING_LIBERTY="${!liberty}" TIMING_DATABASE="$results/5_route.odb" \
        TIMING_SDC="$PROJECT_ROOT/flow/constraint.sdc" RCX_RULES="$rcx_rules" \
        TIMING_REPORT="$work/timing/$corner.rpt" \
        openroad -no_init -no_splash -threads "$cores" -exit "$PROJECT_ROOT/flow/timing.tcl" \
        > "timing/$corner.log" 2>&1; then
        tail -n 20 "timing/$corner.log" >&2
        fail "timing at the $corner corner stopped; see $work/timing/$corner.log"
    fi
done

# Read the reports and print the figures
cd "$PROJECT_ROOT"
python3 -m flow.reports --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
    --cell-metrics "$logs/5_1_grt.json" "$work/timing/slow.rpt" "$work/timing/fast.rpt"
