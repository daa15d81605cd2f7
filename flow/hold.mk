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

# Only the smallest drive of each cell: in hold every cell here leaks, and the block has most of a 50 ns
# cycle to spare. With the flow's own sizes (three buf_4 in the clock tree, a buf_8, twenty cells of
# drive 2) the hold current at fast rose by 0.24 uA.
export DONT_USE_CELLS += sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 \
    sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 sg13g2_dfrbpq_2 sg13g2_inv_2 sg13g2_inv_4 \
    sg13g2_inv_8 sg13g2_inv_16 sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 \
    sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 \
    sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export CTS_BUF_LIST = sg13g2_buf_1
