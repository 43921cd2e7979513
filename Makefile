# ==============================================================================
# Makefile    builds, simulates and signs off labdsm
# ==============================================================================
CELLS    := ota1 ota2 bias bootstrap dac1 dac2 trim comparator ladder clockgen dwaio
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/labdsm.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists layout cosim sine test
.DELETE_ON_ERROR:

all: setup netlists layout cosim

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
# Layout
# ------------------------------------------------------------------------------
# Each drawn cell is one Magic script that saves CELL.mag in its working folder.
# units.tcl holds the drawing units that the scripts share.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(filter-out layout/units.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/units.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -f $@ || { echo "magic saved no cell $* (see build/layout/$*.log)"; exit 1; }

build/layout/int1.mag: build/layout/ota1.mag build/layout/dac1.mag build/layout/trim.mag build/layout/bootstrap.mag

# The picture of int1 in the README is made from its GDS with KLayout.
PYTHON_EXE ?= python3

.PHONY: layout-png

layout-png: build/layout/int1.mag
	cd build/layout && echo 'load int1; gds write int1.gds; quit -noprompt' | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) > int1_gds.log 2>&1
	$(PYTHON_EXE) tools/layout_png.py build/layout/int1.gds int1 doc/int1_layout.png --width 900 --height 380

# ------------------------------------------------------------------------------
# DWA logic through d_cosim
# ------------------------------------------------------------------------------
DWA_RTL := rtl/dwa_cosim.sv rtl/dwa_top.sv rtl/dwa.sv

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
# The sign-off rows judge both figures, so the target fails only when the
# bench can't be built or run, or leaves out a figure.
.PHONY: dwa-reset

dwa-reset: build/dwa/dwa_reset.vvp
	@vvp -n $< > build/dwa/dwa_reset.log; status=$$?; cat build/dwa/dwa_reset.log; \
	    if [ $$status -ne 0 ]; then echo "dwa_reset: vvp exited with $$status" >&2; exit 1; fi
	@for figure in reset_code_errors unknown_outputs; do \
	    grep -q "^$$figure = [0-9][0-9]*$$" build/dwa/dwa_reset.log || \
	        { echo "dwa_reset: no $$figure figure (see build/dwa/dwa_reset.log)" >&2; exit 1; }; done

build/dwa/dwa_reset.vvp: benches/dwa_reset.sv rtl/dwa_top.sv rtl/dwa.sv
	@mkdir -p build/dwa
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# DWA self-checking bench in Icarus
# ------------------------------------------------------------------------------
# The sign-off row judges the failures figure, so the target fails only when
# the bench can't be built or run, or ends without printing the figure.
.PHONY: dwa-bench

dwa-bench: build/dwa/dwa_bench.vvp
	@vvp -n $< > build/dwa/dwa_bench.log; status=$$?; cat build/dwa/dwa_bench.log; \
	    if [ $$status -ne 0 ]; then echo "dwa_bench: vvp exited with $$status" >&2; exit 1; fi
	@tail -n 1 build/dwa/dwa_bench.log | grep -q '^failures = [0-9][0-9]*$$' || \
	    { echo "dwa_bench: the last line is no failures figure (see build/dwa/dwa_bench.log)" >&2; exit 1; }

build/dwa/dwa_bench.vvp: benches/dwa_bench.sv rtl/dwa_top.sv rtl/dwa.sv
	@mkdir -p build/dwa
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# DWA logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# flow/dwa.sh runs $(FLOW_HOME) with flow/dwa/config.mk, its work in
# build/flow/, then OpenSTA at the two slow corners and the fast one, and prints
# the routing violations and the worst slacks.
.PHONY: dwa-flow

dwa-flow:
	bash flow/dwa.sh

# ------------------------------------------------------------------------------
# Crossings outside CI
# ------------------------------------------------------------------------------
# The shortest bench of each block at the corners that the specification's
# ranges allow beyond CI's, and the whole modulator at ss_cold with its input
# common mode 50 mV high. Logs are in build/crossings/.
CROSSINGS        := ff_hot_low,ss_hot_lowrc,ff_cold_highrc
CROSSING_BENCHES := bias clockgen ota1_loop ota2_loop quantizer dwa_cosim cmfb_step

.PHONY: crossings

crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --samples 2 -j 3 \
	        > build/crossings/$$bench.log 2>&1 || exit 1; done
	signoff sim sweeps/int1_crossings.toml int1_settling --corner $(CROSSINGS) -j 3 \
	    > build/crossings/int1_settling.log 2>&1
	signoff sim sweeps/crossings.toml dcsteps --corner ss_cold --at vicm=0.95 -j 3 \
	    > build/crossings/dcsteps_vicm.log 2>&1

# ------------------------------------------------------------------------------
# Main job, tests and sign-off
# ------------------------------------------------------------------------------
# The whole modulator converts the default sine at tt and prints its SINAD.
sine: all
	signoff sim $(CONFIG) sine --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
