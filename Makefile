# ==============================================================================
# Makefile    builds, simulates and signs off labdsm
# ==============================================================================
CELLS    := ota1 ota2 bias dac1 dac2 trim comparator ladder clockgen
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/labdsm.toml

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists cosim test signoff main clean
.DELETE_ON_ERROR:

all: netlists cosim

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.py tools/sch.py
	$(PYTHON) $< xschem

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when ~/.xschem is missing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }
