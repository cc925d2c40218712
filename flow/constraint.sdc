# keeprail encoder constraints

current_design keeprail_encoder

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

# node clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Declare done as a clock because it clocks the toggle flop. Its only own path is
# the toggle loop, so 10 ns (shorter than any conversion cycle) loses nothing.
create_clock -name done -period 10.0 [get_ports done]

# derate every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# reset and outputs
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]

# Release the toggle flop's reset untimed, because done stays low for at least a
# whole conversion after rst_n rises.
set_false_path -from [get_ports rst_n] -to [get_clocks done]

# Bound done and its toggle into the synchronisers by one period, with no hold,
# since they have no phase relation to clk.
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks done] -to [get_clocks clk]
set_false_path -hold -from [get_clocks done] -to [get_clocks clk]

# Bound therm and trim by one period, with no hold. therm is held from before done
# rises until after valid, and trim is static, so neither moves near a sampling edge.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {therm[*] trim[*]}]
set_false_path -hold -from [get_ports {therm[*] trim[*]}]
