# firdac_sr timing, 6.144 MHz
current_design firdac_sr

set period 162.76
create_clock -name clk -period $period [get_ports clk]

# d comes from the comparator's latch, decided on the rising edge within 10 ns
set_input_delay -clock clk -max 10 [get_ports d]
set_input_delay -clock clk -min 0 [get_ports d]

# rst_n is released 2 ns to a fifth of a period after a falling edge
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 2 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {d rst_n}]

# every tap must have switched a fifth of a period after the falling edge
set_output_delay -clock clk -clock_fall -max [expr {0.8 * $period}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]

# each output drives two tap inverters and their route
set_load 0.03 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
