# ============================================================================
#  config.mk    ORFS design configuration of cal_ctrl on sky130hd
# ============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
#  Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = cal_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cal_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/cal_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the tree hook
# reads the constraints under this name.
export CAL_CTRL_SDC       = $(FLOW_DIR)/cal_ctrl.sdc

# ----------------------------------------------------------------------------
#  Synthesis
# ----------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND     = slang

# The SDC is in ns, but ABC would take its period of 50 as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ----------------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------------

# Repair sees both corners at once. With the typical view alone it would
# leave hold misses at the fast corner.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
#  Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------

# Timing is repaired in the hook, after the SDC has moved the port budgets
# onto the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
