source /opt/signoff/sdc.tcl

# clock: the free 20 MHz clock; seq_clk, the clock input gate's output, clocks the flops here and the sequencer
set period 50
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set pins    [get_ports {rst_n en recal}]
set direct  [get_ports {boost_n cal_n ref_on_n rst_ramp_n az_n samp_n rampsel_n line_n trial_n[*] use_trial sleep clear}]
set passed  [get_ports {pwr_next outsel_next rnd_next done_next fail_next}]
set held    [get_ports {seq_rst_n pwr outsel rnd done fail}]
set analog  [get_ports {boost cal ref_on rst_ramp az samp rampsel seg[*] bin[*] gseg[*] gbin[*] grnd code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $pins]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $direct $passed]

# an analog control line is a switch gate and a few hundred um of wire; the sequencer's inputs are
# one cell each
set_load 0.02 [concat $analog [get_ports seq_sleep]]
set_load 0.01 [concat $held [get_ports wake]]

# the wake flag's a21o holds itself through A1; the loop is cut there, which times nothing
set_disable_timing -from A1 -to X [get_cells wake_latch]

# The kept-code latches open on the sequencer's use_trial flop, not on a clock; the trial code
# passes through them while they are open, and they close in Hold, after the 14 still cycles of
# Finish.

set outside [at_mean_arrival clk]

# rst_n, en and recal are pins with no relation to the clock
set_input_delay {*}$outside 0 $pins

# While rst_n is low the clock input gate is closed (wake and seq_power clear), so its release
# never meets an edge here. en and recal set the wake flag at any phase, which opens the gate. A
# high phase cut short then reaches the sequencer while it is off and in reset, and here only
# seq_power, which takes the flag on a falling edge as the first stage of a synchroniser, and flops
# that hold while seq_rst_n is low. So these pins keep a bound of half a cycle through the logic and
# no hold, gating or recovery check against the clock.
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $pins
set_false_path -hold -from $pins
# they reach the clock network only as the clock input gate's enable, so no path from them runs on
# through the gate into the tree
set_false_path -from $pins -through [get_pins clock_input/X]

# the sequencer's flops, as its own outputs are held to (40 ns left of the cycle, 0.1 ns soonest)
set_input_delay {*}$outside -max 10 $direct
set_input_delay {*}$outside -min 0.1 $direct

# the sequencer's pass-through of the held lines (30 ns left of the cycle, 0.1 ns soonest)
set_input_delay {*}$outside -max 20 $passed
set_input_delay {*}$outside -min 0.1 $passed

# the held lines and the sequencer's reset, as the sequencer's inputs are held to (40 ns left)
set_output_delay {*}$outside -max 40 $held
set_output_delay {*}$outside -min 0 $held

# The analog blocks act on their control lines as they come; each line must settle within half a
# cycle of the edge, ahead of the comparators' and ramps' own timing.
set_output_delay {*}$outside -max [expr {$period / 2}] $analog
set_output_delay {*}$outside -min 0 $analog

# The header turns on at a falling edge, and the sequencer's reset lets go half a cycle later;
# the header's switch keeps 15 ns of that half cycle.
set_output_delay {*}$outside -max 15 [get_ports seq_sleep]
set_output_delay {*}$outside -min 0 [get_ports seq_sleep]

# the wake flag enters the sequencer's synchroniser at any phase, so the half cycle from the pins
# is spent here
set_output_delay {*}$outside 0 [get_ports wake]
