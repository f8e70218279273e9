# Decimator constraints

current_design decimator

# Clock of 50 kHz
set period 20000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# The macro moves dp and dn 20 ns to 5 us after the rising edge
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 5000.0 $inputs
set_input_delay -clock clk -min 20.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# Outputs leave a fifth of the period to the reader
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
