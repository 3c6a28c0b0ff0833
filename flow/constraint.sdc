# Sequencer constraints

current_design sequencer

set clk_period 2.0

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_d -period $clk_period [get_ports clk_d]

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CNT from the counter
# The delays are the chain bench's CLKD-to-CNT spread over all corners,
# counted from CLKD at the port, so the sample latches' clock insertion delay
# enters both checks.
set_input_delay -clock clk_d -max 1.93 [get_ports {cnt[*]}]
set_input_delay -clock clk_d -min 0.03 [get_ports {cnt[*]}]

# Set-up inputs and reset from clk-domain registers
set control_inputs [get_ports {rst_n start windows[*] code_first[*] code_last[*]}]
set_input_delay -clock clk -max [expr 0.3 * $clk_period] $control_inputs
set_input_delay -clock clk -min 0.05 $control_inputs

# CKE and the delay code to the delay line
# CKE leaves a falling-edge clk register and must settle at the delay line's
# gate before clk rises. The 0.2 ns covers the kit cell ahead of the gate.
set_output_delay -clock clk -max [expr 0.1 * $clk_period] [get_ports {cke code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {cke code[*]}]

# ARM and RUN to the one-shot and the run shifter
# Both leave falling-edge clk_d registers and must settle before the next
# rising CLKD, half a period later.
set_output_delay -clock clk_d -max [expr 0.1 * $clk_period] [get_ports {arm run}]
set_output_delay -clock clk_d -min 0.0 [get_ports {arm run}]

# Results to clk-domain registers
set result_outputs [get_ports {count[*] count_valid busy}]
set_output_delay -clock clk -max [expr 0.3 * $clk_period] $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs

# Clock-domain crossings
# clk_d is clk through the analog delay line, so the two are asynchronous.
# Every crossing goes through a two-flop synchroniser or is held still by a
# toggle handshake (start, done, the accumulator, windows), so each keeps a
# one-period bound on its data path and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks clk_d] $clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk_d] -to [get_clocks clk] $clk_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks clk_d]
set_false_path -hold -from [get_clocks clk_d] -to [get_clocks clk]

# The window count is held while busy and first read in the clk_d domain
# after the start toggle has crossed and four clearing windows have passed,
# so two periods bound it.
set_max_delay -ignore_clock_latency -from [get_ports {windows[*]}] -to [get_clocks clk_d] [expr 2 * $clk_period]
