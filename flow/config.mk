# ----------------------------------------------------------------------------
# config.mk  ORFS settings for ruby_ctrl on sky130hd
# ----------------------------------------------------------------------------
export DESIGN_NAME     = ruby_ctrl
export DESIGN_NICKNAME = ruby_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RUBY_ROOT)/rtl/ruby_ctrl.sv
export SDC_FILE      = $(RUBY_ROOT)/flow/ruby_ctrl.sdc
export RUBY_SDC      = $(SDC_FILE)

# Corners
# VDD18 runs from 1.62 to 1.98 V over -20 to 85 C. The slow view is the
# nearest outside that range. The fast view stops at 1.95 V, 30 mV short of
# the top of VDD18, because the kit has no faster one.
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is set by the power grid, not by the logic. One met4 and one met5
# strap need a core near 30 um square. The logic and taps fill 13 % of it,
# and 32 % once the port, hold and clock buffers are in.
export DIE_AREA      = 0 0 40.02 40.8
export CORE_AREA     = 5.06 5.44 34.96 35.36
export PLACE_DENSITY = 0.40

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# conb_1 beside some cells breaks npc.2, so the tie cells keep one site
# clear on each side through every legalisation.
PADDING = $(RUBY_ROOT)/flow/padding.tcl
export PRE_GLOBAL_PLACE_TCL             = $(PADDING)
export PRE_RESIZE_TCL                   = $(PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PADDING)
export PRE_DETAIL_PLACE_TCL             = $(PADDING)
export PRE_CTS_TCL                      = $(PADDING)
export PRE_GLOBAL_ROUTE_TCL             = $(PADDING)
export PRE_DETAIL_ROUTE_TCL             = $(PADDING)

# Route
export POST_GLOBAL_ROUTE_TCL        = $(RUBY_ROOT)/flow/restore_clock.tcl
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

export NUM_CORES ?= 2
