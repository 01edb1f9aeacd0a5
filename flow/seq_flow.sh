#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"

# A fresh run every time, so that no stage is reused from an older netlist
# or constraint.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$flow_home" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
