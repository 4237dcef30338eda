#-------------------------------------------------------------------------------
# config.mk  guntra_ctrl on the stock sky130hd flow
#-------------------------------------------------------------------------------

export DESIGN_NAME   = guntra_ctrl
export PLATFORM      = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/guntra_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

#-------------------------------------------------------------------------------
# Synthesis
#-------------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

#-------------------------------------------------------------------------------
# Corners
#-------------------------------------------------------------------------------
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#-------------------------------------------------------------------------------
# Timer
#-------------------------------------------------------------------------------
# Every step reads the SDC as its previous step wrote it, which drops Tcl
# settings, so the clear arcs are turned on again before each load.
export PLATFORM_TCL          = $(DESIGN_DIR)/timer.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl

#-------------------------------------------------------------------------------
# Floorplan and placement
#-------------------------------------------------------------------------------
# A fixed die: the kit's met4 and met5 straps are 27 um apart, and a core
# sized by utilisation alone would be too small to carry two of each.
export DIE_AREA       = 0 0 70 70
export CORE_AREA      = 5.52 5.44 64.40 62.56
export PLACE_DENSITY  = 0.50

#-------------------------------------------------------------------------------
# Clock tree
#-------------------------------------------------------------------------------
# CSB is both a clock and data, and the tree builder takes the shift and
# count enables for macro sinks. Its latency balancing then
# pads the load flops' branch with thousands of delay buffers to match them, so
# it is turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

#-------------------------------------------------------------------------------
# Timing repair
#-------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
