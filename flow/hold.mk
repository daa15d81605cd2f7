export DESIGN_NAME = scout_bias_hold
export DESIGN_NICKNAME = hold
include $(dir $(DESIGN_CONFIG))common.mk
export VERILOG_FILES = $(PROJECT_DIR)/rtl/scout_bias_hold.sv

# The sequencer's outputs float while its supply is off, so no buffer may sit on them ahead of the
# clamps, and a buffer on each of the 62 decoder outputs would leak about as much as the decoder.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl

# en and recal open the clock input gate ahead of the port budgets' reference pin, and the flow's
# own report_checks -from then never ends
export SKIP_REPORT_METRICS = 1
