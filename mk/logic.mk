# ============================================================================
# logic.mk
# Controller simulation, co-simulation build and synthesis rules
# ============================================================================

PDK_ROOT        ?= /opt/pdk
LOGIC_BUILD     := build/rtl
LOGIC_CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_CELL_LIBS := -l $(LOGIC_CELLS)/primitives.v -l $(LOGIC_CELLS)/sky130_fd_sc_hd.v
LOGIC_IVERILOG  := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0

LOGIC_RTL       := rtl/miyrin_ctrl.sv
LOGIC_BENCH     := rtl/tb_miyrin_ctrl.sv
LOGIC_COSIM     := rtl/miyrin_ctrl_cosim.sv

.PHONY: logic-sim cosim gates

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

$(LOGIC_BUILD)/tb_miyrin_ctrl.vvp: $(LOGIC_BENCH) $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s tb_miyrin_ctrl -o $@ $(LOGIC_BENCH) $(LOGIC_RTL) $(LOGIC_CELL_LIBS)

logic-sim: $(LOGIC_BUILD)/tb_miyrin_ctrl.vvp
	vvp -n $< > $(LOGIC_BUILD)/logic_sim.log 2>&1; status=$$?; \
	    grep -v '\$$finish called' $(LOGIC_BUILD)/logic_sim.log; exit $$status

# ----------------------------------------------------------------------------
# d_cosim image
# ----------------------------------------------------------------------------

# ngspice loads this file by the path given in the d_cosim sim_args
$(LOGIC_BUILD)/miyrin_ctrl.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s miyrin_ctrl_cosim -o $@ $(LOGIC_COSIM) $(LOGIC_RTL) $(LOGIC_CELL_LIBS)

cosim: $(LOGIC_BUILD)/miyrin_ctrl.vvp

# ----------------------------------------------------------------------------
# Gate-level netlist
# ----------------------------------------------------------------------------

$(LOGIC_BUILD)/miyrin_ctrl_gates.v: $(LOGIC_RTL) scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) CTRL_RTL=$(LOGIC_RTL) CTRL_NETLIST=$@ \
	    CTRL_REPORT=$(LOGIC_BUILD)/miyrin_ctrl_synth.rpt \
	    yosys -q -l $(LOGIC_BUILD)/synth_ctrl.log -c scripts/synth_ctrl.tcl

# The kit's cell netlists carry no junction areas, so the cells are simulated
# from their own layouts, extracted by magic.
$(LOGIC_BUILD)/cells_extracted.spice: $(LOGIC_BUILD)/miyrin_ctrl_gates.v scripts/extract_cells.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/extract_cells.py $< -o $@ --work $(LOGIC_BUILD)/cells

$(LOGIC_BUILD)/miyrin_ctrl_gates.spice: $(LOGIC_BUILD)/miyrin_ctrl_gates.v $(LOGIC_BUILD)/cells_extracted.spice scripts/netlist_to_spice.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/netlist_to_spice.py $< -o $@ \
	    --extracted-cells $(LOGIC_BUILD)/cells_extracted.spice

gates: $(LOGIC_BUILD)/miyrin_ctrl_gates.spice
