###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 2.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name clk_d -period 2.0000 [get_ports {clk_d}]
set_propagated_clock [get_clocks {clk_d}]
set_input_delay 0.0300 -clock [get_clocks {clk_d}] -min -add_delay [get_ports {cnt[0]}]
