# firdac_digital timing, 6.144 MHz
current_design firdac_digital

set period 162.76
create_clock -name clk -period $period [get_ports clk]

# d comes from the comparator's latch, decided on the rising edge within 10 ns
set_input_delay -clock clk -max 10 [get_ports d]
set_input_delay -clock clk -min 0 [get_ports d]

# rst_n and chop_en come from a microcontroller pin or register that is not timed to clk. rst_n
# reaches only the clear pins of the reset synchroniser and chop_en only the first flop of its own,
# so neither has a path that timing can hold. What leaves the synchronisers is timed as usual.
set_false_path -from [get_ports {rst_n chop_en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {d rst_n chop_en}]

# every tap must have switched a fifth of a period after the falling edge
set taps [get_ports {q[*] qn[*]}]
set_output_delay -clock clk -clock_fall -max [expr {0.8 * $period}] $taps
set_output_delay -clock clk -clock_fall -min 0 $taps

# each tap output drives two tap inverters and their route
set_load 0.03 $taps

# The synchronised reset opens the integrators' reset switches with the register's release,
# so it is held to the taps' fifth of a period after the falling edge.
set_output_delay -clock clk -clock_fall -max [expr {0.8 * $period}] [get_ports rst_sync_n]
set_output_delay -clock clk -clock_fall -min 0 [get_ports rst_sync_n]

# chop leaves a rising-edge flop, and the chop driver adds the delay that the switches need
set_output_delay -clock clk -max [expr {0.8 * $period}] [get_ports chop]
set_output_delay -clock clk -min 0 [get_ports chop]

# one reset inverter, or the chop driver's first cell, and the route to it
set_load 0.02 [get_ports {rst_sync_n chop}]

# The microcontroller takes word and valid on the rising edge after the decimator's,
# and we leave it a fifth of a period for its setup and route.
set words [get_ports {word[*] valid}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $words
set_output_delay -clock clk -min 0 $words
set_load 0.02 $words

set_timing_derate -early 0.95
set_timing_derate -late 1.05
