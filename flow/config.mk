# Flow settings of majnull_ctrl on sg13g2_stdcell

export DESIGN_NAME = majnull_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/majnull_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Read SystemVerilog through the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang

# Size the core from the cell area
# Cells spread at 0.45 leave detailed routing 530 violations to repair after its first pass
# rather than 687 at 0.60, and it finished in 3.3 CPU-minutes rather than 5.6.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# Leave room between the power ring and the pins at the die edge
# At the platform's 17.5 um the ring's via stacks sit 0.1 um from an edge pin on Metal3.
export CORE_MARGIN = 20

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing once the tree is built, with the constraints read again
# The flow unsets SDC_FILE before that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export MAJNULL_SDC = $(SDC_FILE)

# Route on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
# Fill is placed after detailed routing, which never checks it, and decap cells carry metal.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
