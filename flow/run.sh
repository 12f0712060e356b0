#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    search_logic through ORFS, timed at slow and fast
# ----------------------------------------------------------------------------

set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${SIGNOFF_DIR:-$flow/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    local value
    value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
    [[ -n $value ]] || { echo "run.sh: ORFS sets no $1" >&2; return 1; }
    echo "$value"
}

fail() {
    tail -n 20 "$1" >&2
    echo "run.sh: $2, see $1" >&2
    exit 1
}

# ============================================================================
# Place and route
# ============================================================================

# Earlier results are removed first, because they would be timed as this
# run's.
rm -rf "$work"/{objects,logs,reports,results}
orfs finish > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow failed"

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)

# ============================================================================
# Timing, one corner at a time
# ============================================================================

for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    report=$work/timing_$corner.rpt
    LIBERTY=$liberty RESULTS=$results \
        openroad -no_init -no_splash -threads 2 -exit "$flow/timing.tcl" > "$report" 2>&1 ||
        fail "$report" "timing at $corner failed"
done

# ============================================================================
# Figures
# ============================================================================

python3 "$flow/figures.py" "$logs/5_2_route.json" "$work/timing_slow.rpt" "$work/timing_fast.rpt"
