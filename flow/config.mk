export DESIGN_NAME = edge_comb_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc takes its period in ps, and the flow's own search of the sdc would find only $period
export ABC_CLOCK_PERIOD_IN_PS = 25000
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with port delays from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export EDGE_COMB_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# tie cell spacing before each legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/tie_padding.tcl
