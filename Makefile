# ------------------------------------------------------------------------------
# Makefile    TUSMI simulation and sign-off targets
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
SIGNOFF   ?= signoff
PYTHON    ?= python3
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
CORNERS   := tt,ss_cold,ff_hot,ss_cold_lowrc
CROSSINGS := x_ff_cold,x_ff_cold_lowv,x_ff_hot_lowv,x_ss_hot,x_ss_hot_lowrc,x_ss_cold_highv,x_ff_hot_highrc,x_ff_cold_highrc,x_tt_lowrc,x_tt_highrc,x_sf_cold,x_sf_hot,x_fs_cold,x_fs_hot

.PHONY: all deps gds plots sim shares margins crossings test clean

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
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "deps: $(PYTHON) has no klayout module"; exit 1; }
	@echo "deps: ngspice, signoff, sky130A and klayout found"

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: build/gds/tusmi_core.gds

build/gds/tusmi_core.gds: layout/tusmi_core.py
	@mkdir -p $(@D)
	$(PYTHON) layout/tusmi_core.py $@

# The layout view in doc/ is committed; this target makes it again.
plots: doc/tusmi_core_layout.png

doc/tusmi_core_layout.png: build/gds/tusmi_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# ------------------------------------------------------------------------------
# Main function at the typical corner
# ------------------------------------------------------------------------------

sim: deps gds
	$(SIGNOFF) sim signoff/tusmi.toml function --corner $(CORNER) --out build/sim/function

# ------------------------------------------------------------------------------
# Design runs, outside CI
# ------------------------------------------------------------------------------
# shares and margins name devices of the core, so they run on its schematic.
# The crossings run every sink bench at corners between the locked ones and
# goes on past a missed row, so that each figure is recorded.

shares: deps
	$(SIGNOFF) sim signoff/tusmi.toml shares --schematic --corner $(CORNERS) --out build/shares

margins: deps
	$(SIGNOFF) sim signoff/tusmi.toml margins --schematic --corner $(CORNERS) --out build/margins

crossings: deps gds
	@mkdir -p build/crossings
	@status=0; \
	for bench in fullscale loop headroom noise powerup; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) \
	        --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log; \
	    test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; \
	$(SIGNOFF) sim benches/crossings.toml margins --schematic --corner $(CROSSINGS) \
	    --out build/crossings/margins 2>&1 | tee build/crossings/margins.log; \
	test $${PIPESTATUS[0]} -eq 0 || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# CI
# ------------------------------------------------------------------------------
# The project has no measurement script of its own yet, so there are no unit
# tests. Each configuration runs whole, and the open items are printed after it
# whatever the verdict.

test: deps gds
	@echo "unit tests: none, the project has no measurement script of its own"
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
