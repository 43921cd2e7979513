# ==============================================================================
# config.mk    OpenROAD-flow-scripts configuration of the DWA logic
# ==============================================================================
# The flow is run by flow/dwa.sh, which puts its work under build/flow/.
DWA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME     = dwa_top
export DESIGN_NICKNAME = dwa
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DWA_ROOT)/rtl/dwa_top.sv $(DWA_ROOT)/rtl/dwa.sv
export SDC_FILE      = $(DWA_ROOT)/flow/dwa/constraint.sdc

# POST_CTS_TCL sources the SDC again, when SDC_FILE is no longer set
export DWA_SDC = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs timing at every corner listed here. The STA after the
# flow reads these two Liberty files and ss_n40C_1v60, one at a time. The cold
# corner is only timed there, since it meets both slacks without repair.
DWA_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(DWA_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DWA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# About 20 registers and 100 cells: an 80 um square die at low utilisation,
# wide enough for two straps of each upper grid layer and the 23 pins.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75

export PLACE_DENSITY = 0.40

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The tree is built without repair; POST_CTS_TCL reads the SDC with the tree
# built and repairs there, so that port budgets follow the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DWA_ROOT)/flow/dwa/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.1
