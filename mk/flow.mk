# ============================================================================
# flow.mk
# Routed controller and its SPICE netlist with extracted loads
# ============================================================================

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/miyrin_ctrl/base
FLOW_INPUTS  := $(LOGIC_RTL) flow/config.mk flow/constraint.sdc flow/clock_root.tcl scripts/flow_ctrl.sh
ROUTED_PORTS := clk rst_n enable phase sample run track ring_on code valid overflow lap_a lap_b

.PHONY: routed

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

# The flow runs here, once a build, and the flow bench only reports on it.
# One run makes both files (a grouped target).
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_INPUTS)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp bash scripts/flow_ctrl.sh $(FLOW_WORK)

# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

$(FLOW_WORK)/cells_extracted.spice: $(FLOW_RESULTS)/6_final.v scripts/extract_cells.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/extract_cells.py $< -o $@ --work $(FLOW_WORK)/cells

# The flow lists the ports in its own order, so the deck's order is given.
$(FLOW_WORK)/miyrin_ctrl_routed.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
                                       $(FLOW_WORK)/cells_extracted.spice scripts/netlist_to_spice.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/netlist_to_spice.py $(FLOW_RESULTS)/6_final.v -o $@ \
	    --subckt miyrin_ctrl_routed --ports "$(ROUTED_PORTS)" \
	    --spef $(FLOW_RESULTS)/6_final.spef --extracted-cells $(FLOW_WORK)/cells_extracted.spice

routed: $(FLOW_WORK)/miyrin_ctrl_routed.spice
