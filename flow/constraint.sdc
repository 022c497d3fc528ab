current_design dubhe_sequencer

set clk_period 20.0
set io_share 0.2

create_clock -name clock -period $clk_period [get_ports CLK]

# PD comes from flip-flops on CLK outside the macro, RST_N is released on CLK
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_share}] -clock clock $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_output_delay [expr {$clk_period * $io_share}] -clock clock [all_outputs]

# 5 percent on-chip variation: late paths slower, early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
