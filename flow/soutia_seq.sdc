current_design soutia_seq

# The flow takes its synthesis target from clk_period by that name.
set clk_period 125.0    ;# 8 MHz

# CLOCK
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
# bias_en and clamp_en each drive a few gates of the analog blocks at the end of
# about 20 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.030 [get_ports {bias_en clamp_en}]
set_load 0.010 [get_ports READY]

# POWER-DOWN
# PD is asynchronous to CLK. It resets every flop, closes the clock gate and drives
# bias_en through gates alone. The release synchroniser and the holding counter take
# a release at any point of the cycle, so PD is bounded to a tenth of a period instead
# of being timed to an edge, and has no hold or removal requirement.
set_input_delay 0 -clock clk [get_ports PD]
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# OUTPUTS
# clamp_en and READY come from flops on the gated clock. Half a period is left for
# the wiring and the logic that takes them. The output delay on bias_en only makes it
# an endpoint of the PD bound.
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports {clamp_en READY}]
set_output_delay -min 0 -clock clk [get_ports {clamp_en READY}]
set_output_delay 0 -clock clk [get_ports bias_en]

# PD reaches READY through gates alone, so that READY falls before the analog lines
# move. READY's output delay is meant for its flop, so this bound adds it back and
# still leaves a tenth of a period at the pin.
set_max_delay [expr {0.6 * $clk_period}] -ignore_clock_latency -from [get_ports PD] -to [get_ports READY]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
