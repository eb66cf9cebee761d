#!/usr/bin/env bash
# The sequencer through the kit's OpenROAD flow, then timing at the slow and the fast corner
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
config=$root/flow/sequencer/config.mk
cores=2

# Make does not see a change of config.mk, so every run starts afresh.
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/home "$work"/sta_*.log "$work"/flow.log

# KLayout makes a settings folder in HOME, so the tools get one of their own in the work folder.
export HOME=$work/home
mkdir -p "$HOME"

# The flow runs in the work folder, so nothing it leaves in its current folder lands in the kit.
flow() {
    (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=$cores "$@")
}

setting() {
    local line
    line=$(flow -s "print-$1" | grep "^$1: ") || { echo "flow_sequencer: no $1 from the flow" >&2; exit 1; }
    echo "${line#"$1: "}"
}

if ! flow finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow_sequencer: the flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# Timing, one corner for each session
corners=()
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    log=$work/sta_$corner.log
    if ! SEQUENCER_RESULTS=$results SEQUENCER_LIBERTY=$liberty SEQUENCER_SDC=$root/flow/sequencer/constraint.sdc \
        openroad -no_init -exit -threads $cores scripts/sta_corner.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow_sequencer: timing at the $corner corner failed, see $log" >&2
        exit 1
    fi
    corners+=(--corner "$corner=$log")
done

python3 scripts/flow_figures.py --reports "$reports" --logs "$logs" "${corners[@]}"
