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

.PHONY: all netlists rtl flow layout pex check tests signoff modulator crossings clean FORCE

all: netlists rtl layout pex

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
rtl:
	verilator --lint-only -Wall --top-module lms_engine rtl/lms_control.sv rtl/lms_engine.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lms_engine.vvp rtl/lms_control.sv rtl/lms_engine.sv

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

modulator: netlists
	signoff sim signoff/modulator.toml modulator --corner typ

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
