# ----------------------------------------------------------------------------
# config.mk
# Stock sky130hd flow settings for core_load
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = core_load
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../core_load.sv)
export SDC_FILE           = $(FLOW_DIR)/core_load.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The slowest library is ss at 1.28 V and -40 C, the lowest supply the kit
# characterises, so the 1.20 to 1.28 V part of the tag's range lies outside
# every library. The fastest is ff at 1.95 V and -40 C, whose flop is faster
# than at 100 C, which matters for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The die is wider than the cells need so that two met4 and met5 straps of
# the stock power grid, 27 um apart, cross the core.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.40

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# The stock step repairs timing before the SDC's port delays follow the
# clock tree, so the SDC is read again in the post-CTS script and repaired
# there. SDC_FILE is unset by that stage, so the path is passed as CORE_SDC.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CORE_SDC               = $(FLOW_DIR)/core_load.sdc

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/post_final_report.tcl

# ----------------------------------------------------------------------------
# Kept cells and supplies
# ----------------------------------------------------------------------------

export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/pre_floorplan.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)/pre_cts.tcl
export PDN_TCL           = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
