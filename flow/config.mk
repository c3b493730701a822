# nahla_ctl on sky130hd, run by flow/run.sh from the project root

export DESIGN_NAME = nahla_ctl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/nahla_ctl.sv
export SDC_FILE      = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, timed and repaired together
# Each view lies just outside the specification's range (1.7 to 1.9 V, -40
# to 85 C) and is the one that binds there. At 1.60 V the cells are slower
# cold than hot, and at 1.95 V hold is tighter hot than cold
# (flow/views.tcl compares all four).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A 50 um core holds two of the grid's met4 straps (27.14 um pitch).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.40

# Per-corner slack and unrouted nets for the flow bench
export POST_FINAL_REPORT_TCL = $(ROOT)/flow/final_figures.tcl
