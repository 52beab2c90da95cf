current_design trim_sar

# CLOCK
# Trim CLK at 4 MHz from the tester.
create_clock -name clk -period 250 [get_ports clk]

# DRIVERS AND LOADS
# Each input is driven by a kit buffer on VDDL. Each code bit drives the input
# inverter and set device of one level shifter (5 V gates, about 15 fF), and
# done drives one kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {code[*]}]
set_load 0.01 [get_ports done]

# COMPARATOR
# The comparator fires on the same CLK edge that samples CMP, so CMP must not
# move before the registers have taken the previous decision. The 2 ns minimum
# is the least clock-to-CMP delay allowed to the StrongARM and its output buffer.
set_input_delay -clock clk -max 50 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# TESTER LINES
set_input_delay -clock clk -max 50 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start rst_n}]

# STORED CODE
# stored_code is static once the part is powered, but keeps a budget so that
# its path through the output select to code stays timed.
set_input_delay -clock clk -max 50 [get_ports {stored_code[*]}]
set_input_delay -clock clk -min 0 [get_ports {stored_code[*]}]

# OUTPUTS
# code has three periods to settle through the level shifters and the divider,
# so 50 ns outside the block is a loose budget.
set_output_delay -clock clk -max 50 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
