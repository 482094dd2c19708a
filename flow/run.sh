#!/bin/sh
# The sequencer through the stock ORFS flow for ihp-sg13g2, in build/flow
set -eu

if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "FLOW_HOME does not hold ORFS with the ihp-sg13g2 platform" >&2
    exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/final"

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log"
    echo "the ORFS flow failed, see build/flow/flow.log" >&2
    exit 1
}

# TIMING AND DRIVERS
results=$work/results/ihp-sg13g2/albite_ctrl/base
mkdir -p "$work/final"
FLOW_RESULTS=$results ALBITE_SDC=$root/flow/albite_ctrl.sdc \
    PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/final_checks.tcl" \
    > "$work/final/final_checks.log" 2>&1 || {
    tail -40 "$work/final/final_checks.log"
    echo "the final checks failed, see build/flow/final/final_checks.log" >&2
    exit 1
}

# FIGURES
python3 "$root/flow/figures.py" \
    --drc "$work/reports/ihp-sg13g2/albite_ctrl/base/5_route_drc.rpt" \
    --checks "$work/final/final_checks.log"
