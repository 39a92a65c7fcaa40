# ============================================================================
# config.mk   Stock-flow configuration of colvane_logic on sky130hd
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = colvane_logic
export DESIGN_NICKNAME = colvane_logic
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(addprefix $(ROOT_DIR)/,$(shell cat $(ROOT_DIR)/rtl/files.f))
export SDC_FILE           = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The macro runs from 1.71 to 1.89 V and -40 to 125 C. The nearest ss views
# below 1.71 V are at 1.60 V, at -40 and 100 C, and at that supply the cold
# one is the slower (the cells' temperature inversion), so it bounds every
# temperature of the range. The fast corner is ff at -40 C and 1.95 V, the
# coldest view above the 1.89 V maximum, which leaves less hold slack than
# ff at 100 C.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.15
export OR_SEED           = 1

# ----------------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
