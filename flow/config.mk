# orgel_ctrl through the kit's stock ORFS flow; run by flow/run_flow.py, which sets FLOW_ROOT and WORK_HOME
export DESIGN_NAME = orgel_ctrl
export DESIGN_NICKNAME = orgel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/rtl/orgel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# The clock is 1 MHz, so the area script of ABC serves and leaves the router far fewer cells.
export ABC_AREA = 1
export SDC_FILE = $(FLOW_ROOT)/flow/orgel_ctrl.sdc

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# TRACKS AND ROUTING
# The platform's tracks miss the cells' grid, which slows the router down.
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
