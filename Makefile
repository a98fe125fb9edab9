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

.PHONY: all netlists rtl check tests signoff modulator crossings clean FORCE

all: netlists rtl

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
# Logic
# -----------------------------------------------------------------------------
rtl:
	verilator --lint-only -Wall rtl/lms_engine.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lms_engine.vvp rtl/lms_engine.sv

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
