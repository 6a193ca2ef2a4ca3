#!/usr/bin/env bash
# tha_control through the stock OpenROAD flow, then route and slack figures
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
root=$(pwd -P)
work=build/flow
results=$work/results/ihp-sg13g2/tha_control/base
reports=$work/reports/ihp-sg13g2/tha_control/base
logs=$work/logs/ihp-sg13g2/tha_control/base
threads=2

# fresh run of every stage
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME=. NUM_CORES=$threads finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# figures, one openroad session each
for part in route slow fast; do
    REPORT_PART=$part REPORT_RESULTS=$results REPORT_REPORTS=$reports REPORT_LOGS=$logs \
        openroad -no_init -threads $threads -exit flow/report.tcl > "$work/report_$part.log" 2>&1 || {
        tail -n 30 "$work/report_$part.log"
        echo "flow: the $part report failed, see $work/report_$part.log" >&2
        exit 1
    }
    grep -E '^([a-z_]+ = |worst |detailed-route )' "$work/report_$part.log"
done
