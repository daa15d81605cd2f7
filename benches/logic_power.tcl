# The logic's power from the kit's characterised cells and the switching that the gate-level run
# recorded; sta runs it in the run folder with LIBERTY, NETLIST and RECORD set.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design scout_bias_logic

# the bench's clock and edges; each output drives a few switch gates and their wire, about 5 fF
create_clock -name clk -period 50 [get_ports clk]
set_input_transition 1.0 [all_inputs]
set_load 0.005 [all_outputs]

read_vcd -scope logic_activity_tb/dut $::env(RECORD)
report_power -digits 6
