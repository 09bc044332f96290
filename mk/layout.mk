# ============================================================================
# layout.mk
# Drawn delay loop: GDS from the klayout.db script, and its plot
# ============================================================================

PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/delay_loop.gds

.PHONY: layout layout-plot

$(LAYOUT_GDS): layout/delay_loop.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/delay_loop.py $@

layout: $(LAYOUT_GDS)

# Needs the klayout binary; the PNG is committed, so only run it after a change
layout-plot: $(LAYOUT_GDS)
	klayout -zz -r scripts/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=doc/plots/delay_loop.png
