source /opt/signoff/sdc.tcl

# clock: seq_clk from the hold block's clock input gate, 20 MHz
set period 50
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the hold block's flops, its clock gate and the analog blocks' kit-cell drivers
set held   [get_ports {rst_n pwr_held outsel_held rnd_held done_held fail_held}]
set async  [get_ports {en wake gnt_ref gnt_dac req_ref}]
set direct [get_ports {boost_n cal_n ref_on_n rst_ramp_n az_n samp_n rampsel_n line_n trial_n[*] use_trial sleep clear}]
set passed [get_ports {pwr_next outsel_next rnd_next done_next fail_next}]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $held $async]

# every output drives one clamp in the hold block and about 100 um of wire
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# The held lines and the sequencer's reset are flops in the hold block on the same clock; 10 ns
# covers their clock-to-output and the wire, and the hold block is held to it.
set_input_delay {*}$outside -max 10 $held
set_input_delay {*}$outside -min 0 $held

# en, the wake flag and the grants are asynchronous and enter two-flop synchronisers; half a cycle
set_input_delay {*}$outside -max [expr {$period / 2}] $async
set_input_delay {*}$outside -min 0 $async

# Flop outputs reach the hold block's clamps, then its decoder and the analog blocks or its own
# flops; the hold block keeps 40 ns of the cycle for that. Every output changes 0.1 ns after the
# edge at the soonest, so the hold block, whose cells leak in hold, needs no hold buffers of its
# own; the sequencer is off in hold, and its delay cells cost nothing there.
set_output_delay {*}$outside -max 40 $direct
set_output_delay {*}$outside -min -0.1 $direct

# The next held values pass the held lines through while the synchronisers fill, so they start at
# the held lines' 10 ns; 20 ns for the path here, and 20 ns for the hold block's clamp and flop.
set_output_delay {*}$outside -max 20 $passed
set_output_delay {*}$outside -min -0.1 $passed
