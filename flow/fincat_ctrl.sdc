# CLOCKS
# CLK_S is the vernier ring, at most 12.5 % slower than CLK and never faster; its counter and
# CLK's logic meet only through the two-flop synchroniser of its done flag and through counts
# that are read while the ring is stopped.
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name clk_s -period 10.0 [get_ports clk_s]
set_clock_uncertainty -setup 0.20 [get_clocks {clk clk_s}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk clk_s}]
set_clock_groups -asynchronous -group {clk} -group {clk_s}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ASYNCHRONOUS INPUTS
set async_inputs [get_ports {rst_n en cmp}]
set_input_delay -clock clk 0.0 $async_inputs

# RST_N, EN and CMP have no phase to CLK and each enters a two-flop synchroniser: a bound on
# the wire to the first stage replaces the period, and hold has no meaning there.
set_max_delay 1.5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# PH is launched by the vernier's detector on CLK_S's rising edge; VER is held while EN is
# high.
set_input_delay -clock clk_s 0.5 [get_ports ph]
set_input_delay -clock clk 0.0 [get_ports ver]
set_false_path -from [get_ports ver]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# CLKV is the detector's data and STOP the ring's stop, both taken by the vernier without a
# clock of its own.
set_false_path -to [get_ports {clkv stop}]
