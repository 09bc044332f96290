# =============================================================================
# Makefile
# Build, test and sign-off targets for Miyrin
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS   := ngspice iverilog vvp yosys magic $(SIGNOFF)

.PHONY: all setup build test convert signoff loop-curve rails crossings sine supply standby-routed linearity plots clean

all: build

include mk/logic.mk
include mk/flow.mk
include mk/layout.mk

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool not found"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "setup: no sky130A under $(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build: cosim routed $(LAYOUT_GDS)

# -----------------------------------------------------------------------------
# Converter at the typical corner
# -----------------------------------------------------------------------------

convert: setup build
	$(SIGNOFF) sim signoff/miyrin.toml convert --corner tt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: setup build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The configurations run side by side, each into its own log, which is
# printed once all have finished. The converter's configuration takes as
# many slots as there are cores and the delay loop's one. The gates, ramp
# and model benches run several decks in one slot, which start only while
# fewer ngspice runs than the cores and a quarter are under way
# (benches/converter_deck.py). With one and a half times the cores as
# slots, signoff's own mid runs kept the benches' decks waiting, and with
# three quarters the mid runs left cores idle (design notes, section 6.3).
SIGNOFF_JOBS ?= $(shell nproc)

signoff:
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); jobs=$(SIGNOFF_JOBS); \
	    if [ $$name = miyrin_loop ]; then jobs=1; fi; \
	    $(SIGNOFF) run $$config -j $$jobs > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; echo; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# -----------------------------------------------------------------------------
# Design runs recorded in the design notes (not part of CI)
# -----------------------------------------------------------------------------

loop-curve: setup $(LAYOUT_GDS)
	$(SIGNOFF) extract signoff/miyrin_loop.toml delay_loop
	$(PYTHON) scripts/loop_curve.py build/loop_curve --node-cap
	$(PYTHON) scripts/loop_curve.py build/loop_curve --node-cap --extracted build/extracted/delay_loop.spice
	$(PYTHON) scripts/loop_curve.py build/loop_curve --hold-ratio --extracted build/extracted/delay_loop.spice

rails: setup build
	for corner in ff_cold ss_hot; do \
	    $(SIGNOFF) sim benches/outside_ci/crossings.toml rails --corner $$corner || exit 1; \
	done

crossings: setup build
	for corner in ss_cold_typical_rc ff_hot_low_vdd ss_hot_low_rc ff_cold_high_rc; do \
	    for bench in loop mid; do \
	        $(SIGNOFF) sim benches/outside_ci/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

# Coherent sine at one corner: make sine CORNER=ff_cold SINE_JOBS=3
CORNER    ?= ss_hot
SINE_JOBS ?= 8

sine: setup build
	SINE_JOBS=$(SINE_JOBS) $(SIGNOFF) sim benches/outside_ci/crossings.toml sine --corner $(CORNER)

# Codes at three supplies, with the controller in Icarus and on timed frame
# signals, two runs at a time
supply: setup cosim $(LAYOUT_GDS)
	$(SIGNOFF) sim benches/outside_ci/crossings.toml supply supply_ring --corner tt \
	    --at vdd=1.62,1.80,1.98 -j 2 --out build/supply
	$(PYTHON) scripts/supply_table.py build/supply/spec/supply/*/command.log \
	    --ring build/supply/spec/supply_ring/*/command.log

# The standby bench with the routed controller at ff, 1.98 V, 85 C, for the
# controller's own figures (about 12 minutes)
standby-routed: setup build
	$(SIGNOFF) sim benches/outside_ci/crossings.toml standby_routed --corner ff_hot_high_vdd

# Fine ramp at tt, its decks LINEARITY_JOBS at a time in one core slot. A
# short trial: make linearity LINEARITY_LOW=0.88 LINEARITY_HIGH=0.93 LINEARITY_CONVERSIONS=29
LINEARITY_LOW         ?= 0.5
LINEARITY_HIGH        ?= 1.3
LINEARITY_CONVERSIONS ?= 240
LINEARITY_JOBS        ?= 2

linearity: setup $(LAYOUT_GDS)
	LINEARITY_LOW=$(LINEARITY_LOW) LINEARITY_HIGH=$(LINEARITY_HIGH) \
	LINEARITY_CONVERSIONS=$(LINEARITY_CONVERSIONS) LINEARITY_JOBS=$(LINEARITY_JOBS) \
	    $(SIGNOFF) sim benches/outside_ci/crossings.toml linearity --corner tt -j 1 --out build/linearity
	cat build/linearity/spec/linearity/tt/command.log

# Datasheet plots from the model bench's records of the last whole run, or
# of other run folders: make plots MODEL_RUNS="folder ..."
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_RUNS    ?= $(addprefix build/signoff/miyrin/spec/model/,$(MODEL_CORNERS))
PLOTS_DIR     ?= doc/plots

plots:
	$(PYTHON) scripts/plot_datasheet.py $(PLOTS_DIR) $(MODEL_RUNS)

clean:
	rm -rf build spec
