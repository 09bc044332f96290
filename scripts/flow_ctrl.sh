#!/usr/bin/env bash
# ============================================================================
# flow_ctrl.sh
# Controller place and route through the OpenROAD flow
# ============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
results="$work/results/sky130hd/miyrin_ctrl/base"
logs="$work/logs/sky130hd/miyrin_ctrl/base"
slow_lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# The flow's own make must not take the jobserver of a make that called us.
env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C "$work" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$flow_home" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# ----------------------------------------------------------------------------
# Routed netlist with extracted loads
# ----------------------------------------------------------------------------

python3 "$root/scripts/netlist_to_spice.py" "$results/6_final.v" \
    --spef "$results/6_final.spef" -o "$work/miyrin_ctrl_routed.spice"

# ----------------------------------------------------------------------------
# Tap clock skew
# ----------------------------------------------------------------------------

# The tree is built on clk alone, so the skew of the two tap clocks, which
# the phase latches drive directly, is shown from the routed block. This
# OpenSTA fails on report_clock_skew -clocks, so every clock is reported.
cat > "$work/tap_skew.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $slow_lib
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_clock_skew
TCL
openroad -exit -no_init -no_splash "$work/tap_skew.tcl" > "$work/tap_skew.log" 2>&1
grep -E "^Clock|skew" "$work/tap_skew.log"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/scripts/flow_figures.py" "$logs"
