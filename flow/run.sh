#!/usr/bin/env bash
# ==============================================================================
# run.sh  --  kw_ctrl through the OpenROAD flow
# ==============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Each run routes afresh.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_HOME="$FLOW_HOME" \
    NUM_CORES=2 \
    finish
