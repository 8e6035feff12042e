export DESIGN_NAME = kirshunt_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/kirshunt_sar.sv)
export SDC_FILE = $(DESIGN_DIR)/kirshunt_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The kit's Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The flow places fill after detailed routing, where the kit's decap cells are not clean, so only
# plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
