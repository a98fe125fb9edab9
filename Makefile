# =============================================================================
# Makefile    golden-mash build, benches and checks
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem keeps state under HOME, and runs that start together need their own
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists rtl logic model flow layout pex check tests signoff modulator crossings windows losses plots clean FORCE

all: netlists rtl model layout pex

# -----------------------------------------------------------------------------
# Leaf netlists, rebuilt from the schematics on every call
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch FORCE
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	@rm -f $@
	cd cells && HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

FORCE:

# -----------------------------------------------------------------------------
# Drawn core, rebuilt whole on every call
# -----------------------------------------------------------------------------
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS  := bootstrap_switch cap_array1 sc_switches1 ota1

layout:
	rm -rf build/layout
	@mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  </dev/null >build/layout/magic.log 2>&1
	@! grep -i 'error' build/layout/magic.log
	@for cell in $(LAYOUT_CELLS); do \
	  test -s build/layout/$$cell.gds || { echo "Magic wrote no build/layout/$$cell.gds"; exit 1; }; \
	done

# -----------------------------------------------------------------------------
# Extraction of the drawn core, with each transistor's fingers merged
# -----------------------------------------------------------------------------
pex: layout $(LAYOUT_CELLS:%=build/xschem/%.spice)
	rm -rf build/pex
	@mkdir -p build/pex
	@for cell in $(LAYOUT_CELLS); do \
	  LAYOUT_DIR=build/layout PEX_DIR=build/pex PEX_CELL=$$cell \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/pex/$$cell.log 2>&1; \
	  grep -qx "EXTRACTED $$cell" build/pex/$$cell.log || { echo "Magic did not extract $$cell; see build/pex/$$cell.log"; exit 1; }; \
	  tclsh scripts/merge_fingers.tcl build/pex/$$cell.magic.spice build/xschem/$$cell.spice $$cell build/pex/$$cell.spice || exit 1; \
	done

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------
RTL := rtl/lms_control.sv rtl/lms_engine.sv

rtl:
	verilator --lint-only -Wall --top-module lms_engine $(RTL)
	yosys -q -p 'read_slang --top lms_engine $(RTL)'
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lms_engine.vvp $(RTL)

# Logic bench and reset test, as the logic bench of signoff runs them
logic: rtl
	tclsh scripts/logic.tcl

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# The model with the calibrating and the nominal engine, for the model and
# agreement benches, for the generic target with no tuning to the host, since gcc
# miscompiles under host tuning on some machines.
MODEL_SOURCES := model/mash_model.sv rtl/lms_control.sv rtl/lms_engine.sv model/model_top.sv

model: build/model/harness

build/model/harness: $(MODEL_SOURCES) model/harness.cpp model/linear_solve.h
	@mkdir -p build/model
	verilator --cc --exe --build -O3 -Wall -Wno-DECLFILENAME -Wno-REALCVT \
	  --top-module model_top --Mdir build/model/obj -CFLAGS "-O2 -std=c++17" \
	  -o ../harness $(MODEL_SOURCES) model/harness.cpp >build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

# The stock OpenROAD flow of the engine, in build/flow
flow:
	bash flow/run.sh

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
tests:
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: all tests signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Runs outside CI
# -----------------------------------------------------------------------------
# signoff/modulator.toml names the drawn cells by their extraction, so every
# bench of it needs the core drawn and extracted beside the leaf netlists.
MODULATOR_BUILDS := netlists pex

# Whole modulator at the typical corner
modulator: $(MODULATOR_BUILDS)
	signoff sim signoff/modulator.toml modulator --corner typ

# The model at the corners of the OTA gain windows, three seeds each
windows: $(MODULATOR_BUILDS) model
	tclsh scripts/windows.tcl

# Each block's shortest bench at the crossings of the ranges
crossings: $(MODULATOR_BUILDS)
	tclsh scripts/crossings.tcl

# The model at each corner with each loss removed alone, JOBS runs at once
JOBS ?= 4

losses: $(MODULATOR_BUILDS) model
	JOBS=$(JOBS) tclsh scripts/losses.tcl

# Datasheet curves and results table from the last sign-off run.
# matplotlib comes from the distribution's python3-matplotlib.
PLOT_PYTHON ?= /usr/bin/python3
RUN         ?= build/signoff
CORNER      ?= typ

plots:
	$(PLOT_PYTHON) scripts/plots.py $(RUN)/modulator/spec $(CORNER)
	klayout -zz -r layout/picture.py
	tclsh scripts/results_table.tcl doc/results.rst $(RUN) modulator core

clean:
	rm -rf build
