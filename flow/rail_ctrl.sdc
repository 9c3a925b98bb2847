# rail_ctrl constraints

current_design rail_ctrl

# Clock from rail_ls
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decision
# It changes 1 to 3 ns after the pad clock rises, which is the falling edge of clk.
set_input_delay -clock clk -clock_fall -max 3 [get_ports up]
set_input_delay -clock clk -clock_fall -min 1 [get_ports up]

# RANGE
# rail_ls retimes it to the rising edge of clk; it settles 1.6 to 5.5 ns later (ls bench).
set_input_delay -clock clk -max 5.5 [get_ports range]
set_input_delay -clock clk -min 1.5 [get_ports range]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {up rst_n clk_ok range}]

# Reset, clock detector and power good
# rst_n follows BOOST's fall or EN's rise, neither timed to clk, and clk_ok changes while
# the clock is stopped. At the first edge after either is released, each register that
# can change moves by one bit from its reset state, so a release in any cycle leaves a
# legal state. PG is read as a level by the rail.
set_false_path -from [get_ports {rst_n clk_ok}]
set_false_path -to [get_ports pg]
set_load 0.01 [get_ports pg]
