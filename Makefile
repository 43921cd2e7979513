# ==============================================================================
# Makefile    builds, simulates and signs off labdsm
# ==============================================================================
CELLS    := ota1 ota2 bias dac1 dac2 trim comparator ladder clockgen dwaio
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/labdsm.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists cosim sine test
.DELETE_ON_ERROR:

all: setup netlists cosim

setup:
	@bash tools/setup.sh

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when ~/.xschem is missing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# ------------------------------------------------------------------------------
# DWA logic through d_cosim
# ------------------------------------------------------------------------------
DWA_RTL := rtl/dwa_cosim.sv rtl/dwa.sv

cosim: build/cosim/dwa_cosim.so

# vlnggen names its library after a .v source and exits 0 on failure, so the
# library is renamed from .so here and its presence is the test.
build/cosim/dwa_cosim.so: $(DWA_RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(DWA_RTL:%=../../%) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { echo "vlnggen built no library (see build/cosim/vlnggen.log)"; exit 1; }
	mv build/cosim/.so $@

# ------------------------------------------------------------------------------
# DWA reset test in Icarus
# ------------------------------------------------------------------------------
.PHONY: dwa-reset

dwa-reset: build/dwa/dwa_reset.vvp
	vvp -n $< | tee build/dwa/dwa_reset.log
	@grep -q '^unknown_outputs = 0$$' build/dwa/dwa_reset.log

build/dwa/dwa_reset.vvp: benches/dwa_reset.sv rtl/dwa.sv
	@mkdir -p build/dwa
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Main job, tests and sign-off
# ------------------------------------------------------------------------------
# The whole modulator converts the default sine at tt and prints its SINAD.
sine: all
	signoff sim $(CONFIG) sine --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
