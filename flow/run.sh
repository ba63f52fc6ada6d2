#!/usr/bin/env bash
# ==============================================================================
# run.sh -- calibration logic through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$project/build/flow}")
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES="$cores" "$@"
}

setting() {
    local value
    value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || { echo "error: ORFS gives no $1" >&2; exit 1; }
    echo "$value"
}

fail() {
    echo "error: $1 failed, the end of $2 follows" >&2
    tail -n 40 "$2" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
make -C "$project" --no-print-directory synth > /dev/null || { echo "error: make synth failed" >&2; exit 1; }
rm -rf "$out/orfs" "$out/timing"
mkdir -p "$out/orfs" "$out/timing"
orfs finish > "$out/flow.log" 2>&1 || fail "the flow" "$out/flow.log"

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)

# ------------------------------------------------------------------------------
# Timing at each library corner, one session each
# ------------------------------------------------------------------------------
# The routed database and the parasitics that the final report step (6_report)
# extracted, with the committed SDC read afresh. The platform's extraction
# rules hold one RC corner, so both library corners take the same parasitics.
names=$(setting CORNERS)
corners=()
for corner in $names; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" FLOW_SDC="$project/flow/linexa_cal.sdc" \
    FLOW_REPORTS="$out/timing/$corner" \
        openroad -no_init -threads "$cores" -exit "$project/flow/timing.tcl" > "$out/timing/$corner.log" 2>&1 \
        || fail "timing at $corner" "$out/timing/$corner.log"
    corners+=(--corner "$corner=$out/timing/$corner")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Violations are the detailed router's (5_2_route) final count.
cd "$project"
python3 -m measure flow --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" "${corners[@]}"
