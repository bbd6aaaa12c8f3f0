# gain_ctrl timing

current_design gain_ctrl

# 1 MHz symbol clock
create_clock -name clk -period 1000.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
# The gain and trim pins are asynchronous to clk and pass the two-flop synchroniser, so their
# delays only keep the input paths timed and are not a budget. rst_n takes the same delays, which
# time its recovery and removal against clk. The trim bus is named by its bits, because trim*
# would take the trim_on outputs too.
set inputs [list [get_ports gain*] [get_ports {trim[*]}] [get_ports rst_n]]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
