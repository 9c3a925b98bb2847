# rail_ctrl constraints

current_design rail_ctrl

# Clock from rail_ls
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decision and reset
# Both change 1 to 3 ns after the pad clock rises, which is the falling edge of clk.
set_input_delay -clock clk -clock_fall -max 3 [get_ports {up rst_n}]
set_input_delay -clock clk -clock_fall -min 1 [get_ports {up rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {up rst_n clk_ok}]

# Clock detector and power good
# clk_ok changes while the clock is stopped, and PG is read as a level by the rail.
set_false_path -from [get_ports clk_ok]
set_false_path -to [get_ports pg]
set_load 0.01 [get_ports pg]
