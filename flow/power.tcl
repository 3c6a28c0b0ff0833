# Sequencer power at the window rate

# Load the routed block at the typical corner
read_liberty $::env(TYPICAL_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Run both clocks at 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name clk_d -period 10.0 [get_ports clk_d]
set_propagated_clock [all_clocks]

# Activities
# Both clocks run without a gap, so the figure is an upper bound for a burst.
# The set-up inputs hold still and CNT moves by about one toggle a window.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports {cnt[*]}] -activity 0.5

report_power -digits 6
