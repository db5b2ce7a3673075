# noaburst controller on sky130hd

export DESIGN_NAME = noaburst_ctrl
export PLATFORM = sky130hd

export FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/noaburst_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export LAYER_PARASITICS_FILE = $(FLOW_SOURCE)/stage.tcl
export ABC_CLOCK_PERIOD_IN_PS = 10000

# corners
# The kit's nearest Liberty to the macro's ss corner (1.62 V, -40 C) is 1.60 V at -40 C, and to
# its ff corner (1.98 V, 125 C) 1.95 V at 100 C. On the routed controller, ff_n40C_1v95 left
# more hold slack than ff_100C_1v95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# timing repair
# The hold margin keeps the routed hold slack positive after extraction moves it.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# final checks
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_report.tcl
export OR_SEED = 7
