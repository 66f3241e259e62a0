#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd: routed violations and worst slack
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?must name the stock flow folder (flow/ of OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?must name the folder that holds sky130A}"

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
rm -rf "$work"
mkdir -p "$work"

export TMPDIR=/tmp NUM_CORES=2 CABER_ROOT="$root" WORK_HOME="$work"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish drc \
        > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow: the stock flow failed; log in $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s, work folder $work"

python3 scripts/flow_report.py "$work/reports/sky130hd/caber_sequencer/base" \
    "$work/logs/sky130hd/caber_sequencer/base"
