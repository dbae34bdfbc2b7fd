current_design sb_ctrl

# CLOCK
create_clock -name clk -period 125 [get_ports clk]
set_input_transition 1.0 [all_inputs]

# DERATE
# 5% on cell and net delays, early and late. The flow writes these into every stage's SDC, so its
# repair and its final report both work under them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# en and por have no relation to clk. por clears every register asynchronously and en reaches the
# counter only through the two-flop synchroniser, so no path from either port is timed.
set_false_path -from [get_ports {en por}]

# OUTPUTS
# bias_on, run and ready are levels for the analog blocks, each through one kit buffer (sg13g2_buf_1,
# 2.3 fF) and its wire. Nothing samples them on clk, so they carry a load and no output delay.
set_load 0.004 [all_outputs]
