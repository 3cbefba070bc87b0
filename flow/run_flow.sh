#!/bin/sh
# GAIVO sequencer flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Give the tools a home in the work folder, because Yosys and KLayout write
# their state there and CI leaves HOME empty.
export HOME="$work/home"
mkdir -p "$HOME"

orfs="make -s -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work/orfs NUM_CORES=2"

flow_variable() {
    value=$($orfs "print-$1" < /dev/null | sed -n "s/^$1: //p")
    [ -n "$value" ] || { echo "the flow does not set $1" >&2; exit 1; }
    echo "$value"
}

results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)

# Start from an empty work folder
rm -rf "$work/orfs"

# Run the stock flow
echo "== ORFS flow for gaivo_seq on sky130hd, log in $work/orfs.log"
started=$(date +%s)
if ! $orfs < /dev/null > "$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log" >&2
    echo "the ORFS flow failed" >&2
    exit 1
fi
echo "== flow finished in $(( $(date +%s) - started )) s"

# Time each Liberty corner alone
for corner in slow fast; do
    echo "== timing the $corner corner"
    liberty=$(flow_variable "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    if ! GAIVO_RESULTS="$results" GAIVO_CORNER="$corner" GAIVO_LIBERTY="$liberty" \
        GAIVO_SDC="$root/flow/gaivo_seq.sdc" \
        openroad -no_init -threads 1 -exit "$root/flow/corner_timing.tcl" \
        < /dev/null > "$work/timing_$corner.rpt" 2>&1; then
        tail -n 20 "$work/timing_$corner.rpt" >&2
        echo "timing the $corner corner failed" >&2
        exit 1
    fi
done

# Print the figures
python3 "$root/flow/flow_report.py" \
    --route-log "$logs/5_2_route.log" \
    --cell-log "$logs/6_report.log" \
    "$work/timing_slow.rpt" "$work/timing_fast.rpt"
