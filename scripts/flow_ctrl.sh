#!/usr/bin/env bash
# ============================================================================
# flow_ctrl.sh
# Controller place and route through the OpenROAD flow
# ============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
results="$work/results/sky130hd/miyrin_ctrl/base"
logs="$work/logs/sky130hd/miyrin_ctrl/base"
routed_spice="$root/build/rtl/miyrin_ctrl_routed.spice"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

mkdir -p "$work" "$(dirname "$routed_spice")"
start=$(date +%s)

make -C "$work" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$flow_home" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish

elapsed=$(( $(date +%s) - start ))

# ----------------------------------------------------------------------------
# Routed netlist with extracted loads
# ----------------------------------------------------------------------------

python3 "$root/scripts/netlist_to_spice.py" "$results/6_final.v" \
    --spef "$results/6_final.spef" -o "$routed_spice"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

python3 - "$logs" "$elapsed" <<'SUMMARY'
import json
import pathlib
import sys

logs = pathlib.Path(sys.argv[1])
metrics = {}
for path in sorted(logs.glob("*.json")):
    try:
        metrics.update(json.loads(path.read_text()))
    except (ValueError, OSError):
        pass

def show(label, key):
    print(f"{label:<24} {metrics.get(key, 'not reported')}")

show("route violations", "detailedroute__route__drc_errors")
show("setup slack (ns)", "finish__timing__setup__ws")
show("hold slack (ns)", "finish__timing__hold__ws")
show("cell count", "finish__design__instance__count__stdcell")
print(f"{'flow time (s)':<24} {sys.argv[2]}")
SUMMARY
