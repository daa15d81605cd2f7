export DESIGN_NAME = scout_bias_sequencer
export DESIGN_NICKNAME = sequencer
include $(dir $(DESIGN_CONFIG))common.mk
export VERILOG_FILES = $(PROJECT_DIR)/rtl/scout_bias_sequencer.sv
