#!/usr/bin/env bash
# Sequencer through the ORFS flow on sky130hd: flow/run.sh [WORK], default build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# abc in the flow's synthesis can hang when TMPDIR points elsewhere
export TMPDIR=/tmp
# The flow's own make runs its steps one at a time. Under the jobserver of a parallel make above
# this script it stopped with no rule for its floorplan's .sdc, so the make flags are cleared.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Fresh run
# Every figure below must come from this run, so nothing from an earlier one is left to reuse.
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PROJECT_ROOT="$root" NUM_CORES=2)
if ! "${orfs[@]}" > "$work/flow.log" 2>&1 || ! "${orfs[@]}" drc >> "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: ORFS failed, log in $work/flow.log" >&2
    exit 1
fi

logs=$work/logs/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
results=$work/results/sky130hd/sequencer/base

# Timing, antennas and size
RESULTS_DIR=$results SEQUENCER_SDC=$root/flow/sequencer.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
    || { tail -20 "$work/report.log" >&2; echo "flow: timing report failed" >&2; exit 1; }

python3 "$root/flow/figures.py" "$work/report.log" "$logs/5_2_route.json" "$reports/6_drc.lyrdb"
