# settings shared by both logic blocks; each block's file sets its name, sources and floorplan
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
# 20 MHz leaves most of the cycle empty; the speed script put a buf_16 on the hold block's decoder
# select, which leaks in hold
export ABC_AREA = 1
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NICKNAME).sdc
# the flow unsets SDC_FILE before the clock tree; the post-tree repair reads the SDC again from here
export BLOCK_SDC = $(SDC_FILE)

# slow and fast, each repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
# the ring further from the die edge: at 17.5 its via stacks sat 0.1 um from a Metal3 pin (one spacing violation)
export CORE_MARGIN = 22
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: the Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fillers only: the power bench simulates the final netlist, and decaps would add to its hold leakage
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
