#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  baton_ctrl through OpenROAD-flow-scripts on sky130hd
# ------------------------------------------------------------------------------
# Usage: flow/run.sh [WORK] [TARGET...], WORK defaulting to build/flow/orfs
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/orfs}")
shift || true

# A fresh run each time, so no report of an earlier run is read
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# One core, because a command bench holds one
make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "${@:-finish}"
