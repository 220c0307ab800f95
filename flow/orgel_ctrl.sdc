current_design orgel_ctrl

# CLOCK
# CLK_SAR at 1 MHz; times in ns
create_clock -name clk_sar -period 1000 [get_ports CLK_SAR]
set_clock_transition 1.0 [get_clocks clk_sar]

# INPUTS
# CLK_CHOP comes from a divider of CLK_SAR and changes after its rising edges. The controller samples it
# on the falling edge, so the path has half a period and its hold check is against the edge before.
set_input_delay -clock clk_sar -max 100 [get_ports CLK_CHOP]
set_input_delay -clock clk_sar -min 0 [get_ports CLK_CHOP]

# The comparator decides after each falling edge, and COMP is read on the next rising edge.
set_input_delay -clock clk_sar -clock_fall -max 200 [get_ports COMP]
set_input_delay -clock clk_sar -clock_fall -min 0 [get_ports COMP]

set host_inputs [get_ports {MANUAL TRIM_IN[*] CODE_IN[*]}]
set_input_delay -clock clk_sar -max 200 $host_inputs
set_input_delay -clock clk_sar -min 0 $host_inputs

# RST_N is asserted asynchronously and released through the two-flop synchroniser.
set_false_path -from [get_ports RST_N]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# OUTPUTS
# Kit buffers in the analog parent take every output.
set_output_delay -clock clk_sar -max 200 [all_outputs]
set_output_delay -clock clk_sar -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
