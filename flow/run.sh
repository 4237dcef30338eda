#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh  guntra_ctrl through the stock sky130hd flow
#-------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="$(realpath -m "${1:-build/flow}")"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
case "$run/" in
    "$(realpath "$FLOW_HOME")"/*) echo "run folder is inside FLOW_HOME: $run" >&2; exit 1 ;;
esac
mkdir -p "$run"

# every run starts clean, so no step is taken from an earlier one
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Yosys's abc needs a writable TMPDIR
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" \
    finish
