# Sequencer constraints
create_clock -name clk -period 250.0 [get_ports clk]

# Outputs to the level shifters
set_output_delay 50.0 -clock clk [get_ports {en ready}]
set_load 0.01 [get_ports {en ready}]

# PD clears every flop asynchronously, and the two-flop synchroniser times its release
set_false_path -from [get_ports pd]

# Cell and wire delay derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
