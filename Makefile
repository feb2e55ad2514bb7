# ------------------------------------------------------------------------------
# Makefile    TUSMI simulation and sign-off targets
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
SIGNOFF   ?= signoff
PYTHON    ?= python3
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
CORNERS   := tt,ss_cold,ff_hot,ss_cold_lowrc
CROSSINGS := x_ff_cold,x_ff_cold_lowv,x_ff_hot_lowv,x_ss_hot,x_ss_hot_lowrc,x_ss_cold_highv,x_ff_hot_highrc,x_ff_cold_highrc,x_tt_lowrc,x_tt_highrc,x_sf_cold,x_sf_hot,x_fs_cold,x_fs_hot,x_sf_hot_highv,x_fs_hot_highv

.PHONY: all deps pydeps plotdeps gds capm lef wires model model-check curves characterize plots sim shares margins clamp crossings unittests test clean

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
	@command -v openvaf  >/dev/null || { echo "deps: openvaf not found"; exit 1; }
	@command -v magic    >/dev/null || { echo "deps: magic not found"; exit 1; }
	@command -v xschem   >/dev/null || { echo "deps: xschem not found"; exit 1; }
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "deps: $(PYTHON) has no klayout module"; exit 1; }
	@echo "deps: ngspice, openvaf, magic, xschem, signoff, sky130A and klayout found"

# The model bench fits with numpy and scipy, which a fresh machine may lack.
pydeps:
	@$(PYTHON) -c "import numpy, scipy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy
	@$(PYTHON) -c "import numpy, scipy" || { echo "pydeps: numpy or scipy missing"; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

LEAVES    := tusmi_core tusmi_bias tusmi_filter tusmi_clamp
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: $(foreach cell,$(LEAVES) tusmi,build/gds/$(cell).gds)

# One script a cell, each drawing with layout/draw.py.
$(foreach cell,$(LEAVES),build/gds/$(cell).gds): build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# The macro reads its wiring from the top schematic and its pins from the
# cells' labels.
build/gds/tusmi.gds: layout/tusmi.py layout/draw.py cells/tusmi.spice $(foreach cell,$(LEAVES),build/gds/$(cell).gds)
	$(PYTHON) layout/tusmi.py build/gds $@

# Magic writes the abstract. Its -hide obstructs each metal only as far as that
# metal is drawn, so the recipe first paints Magic's obstruction types of met1
# to met4 over the whole cell, unlocking them because the kit locks them. The
# check after it asks what signoff's lef check does not: every port at the
# macro's boundary, the supplies on met4 or met5, and met1 to met4 obstructed
# over the whole macro.
OBSTRUCTED := obsm1 obsm2 obsm3 obsm4

lef: build/lef/tusmi.lef

build/lef/tusmi.lef: build/gds/tusmi.gds layout/lef_pins.py
	@mkdir -p $(@D)
	rm -f $@
	printf 'gds readonly true\ngds read %s\nload tusmi\nselect top cell\nforeach layer {%s} {tech unlock $$layer; paint $$layer}\nlef write %s -hide\nquit -noprompt\n' \
	    $< "$(OBSTRUCTED)" $@ | magic -dnull -noconsole -rcfile $(MAGICRC) > build/lef/magic.log 2>&1
	@test -s $@ || { echo "lef: magic wrote no $@ (build/lef/magic.log)"; exit 1; }
	$(PYTHON) layout/lef_pins.py $@ tusmi cells/tusmi.spice

# The wiring capacitance that the macro adds between its cells, from the
# extractions of the macro and of each cell. tusmi_wiring in
# benches/tusmi_wired.spice carries these values.
wires: deps gds
	$(SIGNOFF) extract signoff/macro.toml tusmi
	$(SIGNOFF) extract signoff/core.toml tusmi_core
	$(SIGNOFF) extract signoff/bias.toml tusmi_bias
	$(SIGNOFF) extract signoff/filter.toml tusmi_filter
	$(SIGNOFF) extract signoff/clamp.toml tusmi_clamp
	$(PYTHON) layout/wire_loads.py build/extracted

# Neither deck that signoff runs has the kit's rule capm.10, so it is checked
# here on every GDS that gds leaves in build/gds.
capm: gds
	$(PYTHON) layout/capm_check.py build/gds/*.gds

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

model: build/model/tusmi.osdi

build/model/tusmi.osdi: model/tusmi.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-check: deps model
	ngspice -b model/check.sp

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------
# Each bench runs at the four locked corners, and each plot reads those run
# folders and nothing else, the output characteristic also its run with range
# high. The PNGs in doc/ are committed.

CURVES := iv codestep powerup loop model

# One signoff sim run, logged beside its folder. A failed run marks the target
# failed and the runs after it go on, so that every figure is recorded.
sim_logged = $(SIGNOFF) sim $(1) --out $(2) 2>&1 | tee $(2).log; test $${PIPESTATUS[0]} -eq 0 || status=1

curves: deps pydeps gds model
	@mkdir -p build/curves
	@status=0; \
	for bench in $(CURVES); do \
	    $(call sim_logged,benches/curves.toml $$bench --corner $(CORNERS),build/curves/$$bench); \
	done; \
	$(call sim_logged,benches/curves.toml iv --corner $(CORNERS) --at range=1,build/curves/iv_low); \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet characterization, outside CI
# ------------------------------------------------------------------------------
# Each bench runs at the four locked corners, except the drift bench, whose
# temperature sweep is run at tt alone. Without mismatch every unit is the
# same and the code steps are exactly equal, so the codes bench runs once more
# at tt with 50 fixed-seed mismatch samples to give INL and DNL a spread. The
# codes and the noise spectrum run again with range high.

CHARACTERIZE     := psrr zout codes refrange noisesweep
CHARACTERIZE_LOW := codes noisesweep

characterize: deps gds model
	@mkdir -p build/characterize
	@status=0; \
	for bench in $(CHARACTERIZE); do \
	    $(call sim_logged,benches/characterize.toml $$bench --corner $(CORNERS),build/characterize/$$bench); \
	done; \
	$(call sim_logged,benches/characterize.toml drift --corner tt,build/characterize/drift); \
	$(call sim_logged,benches/characterize.toml codes --corner tt --samples 50,build/characterize/codes_mismatch); \
	for bench in $(CHARACTERIZE_LOW); do \
	    $(call sim_logged,benches/characterize.toml $$bench --corner $(CORNERS) --at range=1,build/characterize/$${bench}_low); \
	done; \
	exit $$status

# matplotlib draws the curves and is not part of the machine image.
plotdeps:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib
	@$(PYTHON) -c "import numpy, matplotlib" || { echo "plotdeps: numpy or matplotlib missing"; exit 1; }

plots: plotdeps doc/tusmi_core_layout.png doc/tusmi_layout.png
	$(PYTHON) plots/plot_iv.py       build/curves/iv build/curves/iv_low doc/tusmi_iv.png
	$(PYTHON) plots/plot_codestep.py build/curves/codestep doc/tusmi_codestep.png
	$(PYTHON) plots/plot_powerup.py  build/curves/powerup  doc/tusmi_powerup.png
	$(PYTHON) plots/plot_loop.py     build/curves/loop     doc/tusmi_loop.png
	$(PYTHON) plots/plot_noise.py    build/curves/model    doc/tusmi_noise.png
	$(PYTHON) plots/plot_psrr.py     build/characterize/psrr   doc/tusmi_psrr.png
	$(PYTHON) plots/plot_zout.py     build/characterize/zout   doc/tusmi_zout.png
	$(PYTHON) plots/plot_drift.py    build/characterize/drift  doc/tusmi_drift.png

doc/tusmi_core_layout.png: build/gds/tusmi_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

doc/tusmi_layout.png: build/gds/tusmi.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 800

# ------------------------------------------------------------------------------
# Main function at the typical corner
# ------------------------------------------------------------------------------

sim: deps gds model
	$(SIGNOFF) sim signoff/tusmi.toml function --corner $(CORNER) --out build/sim/function

# ------------------------------------------------------------------------------
# Design runs, outside CI
# ------------------------------------------------------------------------------
# shares and margins name devices of the drawn cells, so they run on the
# schematic.
# The crossings run every sink bench at corners between the locked ones and
# goes on past a missed row, so that each figure is recorded.

shares: deps model
	$(SIGNOFF) sim signoff/tusmi.toml shares --schematic --corner $(CORNERS) --out build/shares

margins: deps model
	$(SIGNOFF) sim signoff/tusmi.toml margins --schematic --corner $(CORNERS) --out build/margins
	$(SIGNOFF) sim signoff/tusmi.toml margins --schematic --corner $(CORNERS) --at range=1 --out build/margins_low

clamp: deps model
	$(SIGNOFF) sim signoff/tusmi.toml clamp --schematic --corner $(CORNERS) --out build/clamp

crossings: deps gds model
	@mkdir -p build/crossings
	@status=0; \
	for bench in fullscale loop headroom noise powerup noref leakage startup clamp; do \
	    $(call sim_logged,benches/crossings.toml $$bench --corner $(CROSSINGS),build/crossings/$$bench); \
	done; \
	$(call sim_logged,benches/crossings.toml margins --schematic --corner $(CROSSINGS),build/crossings/margins); \
	exit $$status

# ------------------------------------------------------------------------------
# CI
# ------------------------------------------------------------------------------
# The measurement code's tests run first. Each configuration then runs whole,
# and the open items are printed after it whatever the verdict.

unittests: deps pydeps
	$(PYTHON) -m unittest discover -s tests -v

test: deps pydeps gds capm lef model unittests model-check
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
