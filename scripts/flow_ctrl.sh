#!/usr/bin/env bash
# ============================================================================
# flow_ctrl.sh
# Controller place and route through the OpenROAD flow
# ============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="${1:?usage: flow_ctrl.sh WORK_FOLDER}"

# The flow's own make does not see a changed config.mk or SDC, so every run
# starts from an empty work folder.
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports" "$work/flow.log"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# The flow runs in the build, before any bench, so it takes every core.
# Runs on one and on four cores gave the same routed netlist.
cores="$(nproc)"

# The flow's own make must not take the jobserver of a make that called us.
env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C "$work" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$flow_home" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
