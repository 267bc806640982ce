current_design pa60_trim

set clk_period 100
set io_delay 20

create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

set_max_fanout 8 [current_design]
