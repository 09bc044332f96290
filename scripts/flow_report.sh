#!/usr/bin/env bash
# ============================================================================
# flow_report.sh
# Route, slack and tap skew figures of the routed controller
# ============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:?usage: flow_report.sh FLOW_FOLDER [OUT_FOLDER]}"
out="${2:-${SIGNOFF_DIR:?no output folder given and SIGNOFF_DIR not set}}"
results="$work/results/sky130hd/miyrin_ctrl/base"
logs="$work/logs/sky130hd/miyrin_ctrl/base"
slow_lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"

for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [[ -f "$file" ]] || { echo "flow_report: $file not found, run make routed" >&2; exit 1; }
done
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Tap clock skew
# ----------------------------------------------------------------------------

# The tree is built on clk alone, so the skew of the two tap clocks, which
# the phase latches drive directly, is shown from the routed block. This
# OpenSTA fails on report_clock_skew -clocks, so every clock is reported.
cat > "$out/tap_skew.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $slow_lib
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_clock_skew
TCL
openroad -exit -no_init -no_splash "$out/tap_skew.tcl" > "$out/tap_skew.log" 2>&1
grep -E "^Clock|skew" "$out/tap_skew.log"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/scripts/flow_figures.py" "$logs"
