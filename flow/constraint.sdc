# ------------------------------------------------------------------
# constraint.sdc   Timing constraints of discrat_ctrl at 100 MHz
# ------------------------------------------------------------------

current_design discrat_ctrl

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Ports
# START, TEST, PULSE and RST_N are not timed to CLK and each enters a
# two-flop synchroniser. They are held to a 2 ns window all the same,
# which keeps every port path short.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  2.0 -clock clk $inputs
set_output_delay 2.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]
