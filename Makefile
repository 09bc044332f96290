# =============================================================================
# Makefile
# Build, test and sign-off targets for Miyrin
# =============================================================================

PYTHON ?= python3

.PHONY: all build test convert signoff clean

all: build

include mk/logic.mk

build: cosim gates

clean:
	rm -rf build spec
