# Sequencer constraints

current_design hf_sequencer
source /opt/signoff/sdc.tcl

# Clock
# seq_clk is clk/8 and reaches 600 MHz at f_LO 0.8 GHz. It is constrained at
# 800 MHz (1.25 ns) so that a third of margin is left over the fastest LO.
set clk_period 1.25
create_clock -name seq_clk -period $clk_period [get_ports seq_clk]
set_clock_uncertainty -setup 0.1 [get_clocks seq_clk]
set_clock_uncertainty -hold 0.05 [get_clocks seq_clk]

# Derates, 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive, load and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Outputs
# Each output enters the analog blocks within a fifth of the period
set outside [at_mean_arrival seq_clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Power-down
# pd is asynchronous: it sets every flop at once and is released through the
# first flop, which alone may go metastable. Its path keeps a one-period bound
# without clock latency, and has no hold or removal check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
