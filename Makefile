# Kaulin build and checks

PYTHON ?= python3
VENV := build/venv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := vref_core buf_ref buf_out
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
GENERATED := build/cells/rstring.spice build/cells/tap_tree.spice build/cells/code_decoder.spice
DECODER_SYNTH := build/flow/synth/results/sky130hd/code_decoder/base/1_2_yosys.v
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/vref_core.gds

.PHONY: all netlist layout picture test sim figures check signoff crossings core-budget model spread-long \
	spread-corners load-range code-steps brownout-map clean

all: netlist

netlist: $(NETLISTS) $(GENERATED)

# Schematic netlists
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@echo "netlisting $<"
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Typed-out cells
build/cells/rstring.spice: scripts/gen_rstring.py
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_rstring.py $@

build/cells/tap_tree.spice: scripts/gen_tap_tree.py
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_tap_tree.py $@

# Decoder from its synthesised netlist
$(DECODER_SYNTH): rtl/code_decoder.sv flow/config.mk flow/code_decoder.sdc flow/run.sh
	bash flow/run.sh synth

build/cells/code_decoder.spice: scripts/gen_decoder_spice.py $(DECODER_SYNTH)
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_decoder_spice.py $(DECODER_SYNTH) $@

# Core layout from its Magic script
# Magic exits with status 0 when its script stops on an error, so the log is searched for one.
layout: $(LAYOUT)

$(LAYOUT): layout/vref_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "drawing the core layout"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl < /dev/null > build/layout/vref_core.log 2>&1
	@grep "^vref_core:\|^Error" build/layout/vref_core.log || true
	@! grep -q "^Error" build/layout/vref_core.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no layout"; exit 1; }

# Picture of the core layout
picture: doc/vref_core_layout.png

doc/vref_core_layout.png: $(LAYOUT) scripts/layout_picture.py
	klayout -zz -r scripts/layout_picture.py -rd gds=$(LAYOUT) -rd png=$@

# Python environment for tests and plots
$(VENV)/bin/activate:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

$(VENV)/bin/matplotlib.stamp: $(VENV)/bin/activate
	$(VENV)/bin/pip install --quiet matplotlib
	@touch $@

# Netlists and measurement tests
test: netlist layout $(VENV)/bin/matplotlib.stamp
	$(VENV)/bin/python -m pytest -v tests

# Datasheet curves, each bench in its own run folder
# A row that misses makes signoff sim exit 1 and stops the target, so no curve is left stale.
# The noise curve comes last, so that a failure of the model bench leaves the other curves drawn.
FIGURES := build/figures
FIGURE_CORNERS := tt,ss_cold,ff_hot
FIGURE_SIM := signoff sim signoff/kaulin.toml --samples 0 -j 2
PLOT := $(VENV)/bin/python scripts/plot_figures.py

sim: netlist layout $(VENV)/bin/matplotlib.stamp
	@rm -rf $(FIGURES)/linearity
	@echo "transfer at tt"
	$(FIGURE_SIM) linearity --corner tt --out $(FIGURES)/linearity
	$(PLOT) transfer $(FIGURES)/linearity doc/transfer_tt.png

figures: sim picture
	@rm -rf $(FIGURES)/drift $(FIGURES)/startup $(FIGURES)/psrr $(FIGURES)/model
	@rm -rf $(FIGURES)/powerup $(FIGURES)/dip $(FIGURES)/line_step
	@echo "drift"
	$(FIGURE_SIM) drift --corner $(FIGURE_CORNERS) --out $(FIGURES)/drift
	$(PLOT) drift $(FIGURES)/drift doc/drift.png
	@echo "start-up"
	$(FIGURE_SIM) startup --corner $(FIGURE_CORNERS) --out $(FIGURES)/startup
	$(PLOT) startup $(FIGURES)/startup doc/startup.png
	@echo "supply rejection"
	$(FIGURE_SIM) psrr --corner $(FIGURE_CORNERS) --out $(FIGURES)/psrr
	$(PLOT) psrr $(FIGURES)/psrr doc/psrr.png
	@echo "power-up at three codes"
	$(FIGURE_SIM) powerup --corner $(FIGURE_CORNERS) --at code=2,32,63 --at tramp=1e-5 --out $(FIGURES)/powerup
	$(PLOT) powerup $(FIGURES)/powerup doc/powerup.png
	@echo "supply dip"
	$(FIGURE_SIM) dip --corner $(FIGURE_CORNERS) --at code=2,63 --out $(FIGURES)/dip
	$(PLOT) dip $(FIGURES)/dip doc/dip.png
	@echo "line step"
	$(FIGURE_SIM) line_step --corner $(FIGURE_CORNERS) --out $(FIGURES)/line_step
	$(PLOT) line_step $(FIGURES)/line_step doc/line_step.png
	@echo "noise density"
	$(FIGURE_SIM) model --corner tt --out $(FIGURES)/model
	$(PLOT) noise $(FIGURES)/model doc/noise_tt.png

signoff: netlist
	signoff run signoff/kaulin.toml

# Process crossings outside CI, each corner in its own run folder
# A corner that misses a row makes signoff sim exit 1, and the table still records it.
CROSSINGS := tt ss_cold ff_hot sf_lv_hot fs_hv_hot ss_cold_rlow ff_hot_lv ff_hot_lv_rhigh fs_hv_cold_rlow \
	sf_typ sf_lv_cold sf_hv_cold sf_hv_hot \
	fs_typ fs_lv_cold fs_hv_cold fs_lv_hot \
	tt_hv_cold_rhigh ff_hv_cold_rhigh fs_hv_cold_rhigh
CROSSING_BENCHES := function stab_ref stab_out psrr stab_core startup_core startup line_step
CROSSING_CORES ?= 2

crossings: $(CROSSINGS:%=build/crossings/%.done)
	$(PYTHON) scripts/crossings_report.py build/crossings doc/crossings.md

build/crossings/%.done: netlist
	@mkdir -p build/crossings
	@echo "crossing $*"
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 \
		-j $(CROSSING_CORES) --out build/crossings/$* > build/crossings/$*.log 2>&1
	@touch $@

# Core error budget outside CI, each bench in its own run folder
# A deck that fails makes signoff sim exit 1 and stops the target, so no figure is left stale.
BUDGET := build/core_budget
BUDGET_CORES ?= 3
BUDGET_SIM := signoff sim benches/core_budget.toml --schematic -j $(BUDGET_CORES)

core-budget: netlist
	@rm -rf $(BUDGET)
	@mkdir -p $(BUDGET)
	@echo "operating point"
	$(BUDGET_SIM) core_op --corner tt,ss_cold,ff_hot,ff_hot_lv,ff_hot_lv_rhigh,ss_cold_rlow \
		--samples 0 --out $(BUDGET)/op
	@echo "sensitivities"
	$(BUDGET_SIM) core_sens --corner tt --samples 0 --out $(BUDGET)/sens
	@echo "headroom"
	$(BUDGET_SIM) core_headroom --corner ss_cold,ss_cold_rlow --samples 0 --out $(BUDGET)/headroom
	@echo "ringing"
	$(BUDGET_SIM) core_ring --corner tt,ss_cold,ff_hot,ss_cold_rlow --samples 0 --out $(BUDGET)/ring
	@echo "start-up"
	$(BUDGET_SIM) core_startup --corner tt,ss_cold,ff_hot,ff_hot_lv --at tramp=1e-5,1e-3 \
		--samples 0 --out $(BUDGET)/startup
	@echo "mismatch"
	$(BUDGET_SIM) core_mismatch --corner tt --samples 300 --out $(BUDGET)/mismatch
	$(PYTHON) scripts/core_budget.py $(BUDGET) build/netlist/vref_core.spice $(BUDGET)/table.md

# Model at typical, outside CI
MODEL_OUT := build/model

model: netlist layout
	signoff sim signoff/kaulin.toml model --corner tt --samples 0 -j 1 --out $(MODEL_OUT)

# Long mismatch run of the full scale, outside CI
# A row that the run misses makes signoff sim exit 1, so the table is written from the samples
# themselves, and the script stops on any sample that is missing or unreadable.
SPREAD_LONG := build/spread_long
SPREAD_SAMPLES := 300
SPREAD_CORES ?= 3

spread-long: netlist layout
	@rm -rf $(SPREAD_LONG)
	-signoff sim signoff/kaulin.toml spread --corner tt --samples $(SPREAD_SAMPLES) -j $(SPREAD_CORES) \
		--out $(SPREAD_LONG)
	$(PYTHON) scripts/spread_long.py $(SPREAD_LONG) $(SPREAD_SAMPLES) doc/spread_long.md

# Phase margin against load, outside CI
# pm_out and pm_out_30pf miss at the largest loads, which makes signoff sim exit 1, so the table
# and the curve are drawn from the runs themselves, and both stop on any run that is missing.
LOAD_RANGE := build/load_range
LOADS := 5e-12,1e-11,2e-11,3e-11,5e-11,1e-10
TABLES := $(VENV)/bin/python scripts/datasheet_tables.py

load-range: netlist layout $(VENV)/bin/matplotlib.stamp
	@rm -rf $(LOAD_RANGE)
	@echo "phase margin at $(LOADS) F"
	-$(FIGURE_SIM) stab_out --corner $(FIGURE_CORNERS) --at cload=$(LOADS) --out $(LOAD_RANGE)
	$(TABLES) load_range $(LOAD_RANGE) doc/load_range.md
	$(PLOT) pm_load $(LOAD_RANGE) doc/pm_load.png

# Code steps outside CI, each step in its own run folder
# The bench has no row, so a run that fails makes signoff sim exit 1 and stops the target.
CODE_STEPS := build/code_steps
CODE_STEP_SIM := signoff sim benches/code_step.toml code_step --corner $(FIGURE_CORNERS) --samples 0 -j 2

code-steps: netlist layout $(VENV)/bin/matplotlib.stamp
	@rm -rf $(CODE_STEPS)
	@for step in 2:63 32:63 2:32 63:2 63:32 32:2; do \
		before=$${step%:*}; after=$${step#*:}; \
		echo "code step $$before to $$after"; \
		$(CODE_STEP_SIM) --at code_before=$$before --at code_after=$$after \
			--out $(CODE_STEPS)/$${before}_to_$$after || exit 1; \
	done
	$(TABLES) code_steps $(CODE_STEPS) doc/code_steps.md

# Brown-out map outside CI: dip depth against length, and the hold's threshold
# A dip that misses a row makes signoff sim exit 1, so the map is written from
# the runs themselves, and the script stops on any run that is missing or unreadable.
MAP := build/brownout_map
MAP_CORES ?= 2
MAP_CORNERS ?= tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot
MAP_STEP ?= 0.005
MAP_LENGTHS ?= 5e-6,2e-5,1e-4,5e-4
MAP_DOC ?= doc/brownout_map
MAP_LEVELS = $(shell $(PYTHON) -c "print(','.join(f'{1 + k * $(MAP_STEP):.3f}' for k in range(round(0.6 / $(MAP_STEP)) + 1)))")

brownout-map: netlist layout $(VENV)/bin/matplotlib.stamp
	@rm -rf $(MAP)
	@echo "dips at $(MAP_CORNERS), $(MAP_LENGTHS) s, 1.000 to 1.600 V in $(MAP_STEP) V steps"
	-signoff sim signoff/kaulin.toml dip --corner $(MAP_CORNERS) --samples 0 -j $(MAP_CORES) \
		--at code=63 --at vdip=$(MAP_LEVELS) --at tdip=$(MAP_LENGTHS) \
		--out $(MAP)/dip
	@echo "hold threshold at $(MAP_CORNERS)"
	signoff sim benches/hold_threshold.toml hold_threshold --corner $(MAP_CORNERS) --samples 0 -j $(MAP_CORES) \
		--out $(MAP)/threshold
	$(VENV)/bin/python scripts/brownout_map.py $(MAP) $(MAP_CORNERS) $(MAP_LENGTHS) $(MAP_LEVELS) \
		$(MAP_DOC).md $(MAP_DOC).png

# Full-scale spread at four corners, outside CI, each corner in its own run folder
# A corner that misses the fullscale_spread row makes signoff sim exit 1, so the table is written
# from the samples themselves, and the script stops on any sample that is missing or unreadable.
SPREAD_CORNERS := sf_lv_hot fs_hv_hot ss_cold ff_hot
SPREAD_CORNER_OUT := build/spread_corners
SPREAD_CORNER_SAMPLES := 100
SPREAD_CORNER_CORES ?= 2
SPREAD_CORNER_SIM := signoff sim signoff/kaulin.toml spread --samples $(SPREAD_CORNER_SAMPLES) \
	-j $(SPREAD_CORNER_CORES)

spread-corners: netlist layout
	@rm -rf $(SPREAD_CORNER_OUT)
	@for corner in $(SPREAD_CORNERS); do \
		echo "spread at $$corner"; \
		$(SPREAD_CORNER_SIM) --corner $$corner --out $(SPREAD_CORNER_OUT)/$$corner || true; \
	done
	$(PYTHON) scripts/spread_corners.py $(SPREAD_CORNER_OUT) $(SPREAD_CORNER_SAMPLES) \
		doc/spread_corners.md $(SPREAD_CORNERS)

check:
	bash .ci/run

clean:
	rm -rf build
