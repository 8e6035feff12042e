#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Start from an empty work area so that no report survives from an earlier run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# The flow stops at its final reports. Its own 'make lvs' checks nothing as installed on this
# machine, because the platform names no LVS deck and the target only writes "LVS not supported on
# this platform", so LVS is left out.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
