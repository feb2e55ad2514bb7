# ------------------------------------------------------------------------------
# Makefile    TUSMI simulation and sign-off targets
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all deps sim test clean

all: sim

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
# Every tool below is part of the machine image, so deps only proves that each
# one is present and fails with its name where one is missing.

deps:
	@command -v ngspice  >/dev/null || { echo "deps: ngspice not found"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "deps: signoff not found"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "deps: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech" || { echo "deps: sky130A not found under $(PDK_ROOT)"; exit 1; }
	@echo "deps: ngspice, signoff and sky130A found"

# ------------------------------------------------------------------------------
# Main function at the typical corner
# ------------------------------------------------------------------------------

sim: deps
	$(SIGNOFF) sim signoff/tusmi.toml function --corner $(CORNER) --out build/sim/function

# ------------------------------------------------------------------------------
# CI
# ------------------------------------------------------------------------------
# The project has no measurement script of its own yet, so there are no unit
# tests. Each configuration runs whole, and the open items are printed after it
# whatever the verdict.

test: deps
	@echo "unit tests: none, the project has no measurement script of its own"
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
