# Control logic on sky130hd through the stock OpenROAD flow
export DESIGN_NAME     = mazik_ctrl
export DESIGN_NICKNAME = mazik_ctrl
export PLATFORM        = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both sign-off library corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35

# Placement
# Padded cells fill 55% of the core, so they spread evenly over all of it.
# Cells that abut make pin access check each pair of neighbours' access
# patterns, which cost half its time, and crowd met1 between the rails.
export PLACE_DENSITY = 0.56
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing with half of met1 held back for pin access
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Adders as cells rather than ripple chains
export SYNTH_ARGS = -noabc
export OR_SEED    = 1
