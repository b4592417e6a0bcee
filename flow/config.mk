# Controller through the stock flow

CONTROLLER_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(realpath $(CONTROLLER_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/controller.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROLLER_FLOW)/constraint.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the post-tree hook finds the SDC here.
export CONTROLLER_SDC = $(SDC_FILE)

# Slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45
export OR_SEED = 1

# Port budgets after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW)/post_cts.tcl

# Tie-cell padding before every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CONTROLLER_FLOW)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(CONTROLLER_FLOW)/padding.tcl
export PRE_CTS_TCL = $(CONTROLLER_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CONTROLLER_FLOW)/padding.tcl

# Slack at each corner on its own
export POST_FINAL_REPORT_TCL = $(CONTROLLER_FLOW)/corner_slack.tcl
