#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  gopiq_cal through the sky130hd flow, routed and timed
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work")

flow_variable() {
    (cd "$work" && "${orfs[@]}" -s "print-$1") | sed -n "s/^$1: //p"
}

# ------------------------------------------------------------------------------
# Fresh work folder
# ------------------------------------------------------------------------------
mkdir -p "$work"
results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)
reports=$(flow_variable REPORTS_DIR)
objects=$(flow_variable OBJECTS_DIR)
for folder in "$results" "$logs" "$reports" "$objects"; do
    case $folder in
        "$work"/*) rm -rf "$folder" ;;
        *) echo "run_flow: $folder lies outside $work" >&2; exit 1 ;;
    esac
done

# ------------------------------------------------------------------------------
# Synthesis to the final report
# ------------------------------------------------------------------------------
# The flow runs in the work folder, because extraction writes beside it.
# The flow's own LVS target fails as installed, so it is not run here.
if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Derated timing, one corner a session
# ------------------------------------------------------------------------------
timing_reports=()
for corner in $(flow_variable CORNERS); do
    key=$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES
    report=$reports/derated_$corner.rpt
    if ! RESULTS_DIR=$results \
         TIMING_LIB_FILES=$(flow_variable "$key") \
         TIMING_SDC=$root/flow/gopiq_cal.sdc \
         TIMING_REPORT=$report \
         openroad -no_init -no_splash -threads 1 -exit "$root/flow/derated_timing.tcl" \
             > "$logs/derated_$corner.log" 2>&1; then
        tail -n 20 "$logs/derated_$corner.log" >&2
        echo "run_flow: derated timing failed at $corner" >&2
        exit 1
    fi
    timing_reports+=("$report")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 -m gopiq.flow \
    --route-log "$logs/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" \
    "${timing_reports[@]}"
