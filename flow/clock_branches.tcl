# Short clock branches at the analog ports

# Drive the eight CNT sample latches, and the falling-edge registers of ARM,
# RUN and CKE, from buffers of their own on the clock port nets instead of
# from the end of the tree. CNT is steady for only about 0.1 ns around the
# rising edge, and the 5% derates on a 0.45 ns tree take most of that at the
# slow corner. ARM, RUN and CKE have half a period, less the tree and the
# register. The stock repair then times everything against the clock network
# as built.

# Buffer a group of clock sinks from the port net
proc clock_branch { clock_net sinks cell name } {
  set x_sum 0
  set y_sum 0
  foreach pin $sinks {
    set box [[[sta::sta_to_db_pin $pin] getInst] getBBox]
    set x_sum [expr { $x_sum + ([$box xMin] + [$box xMax]) / 2.0 }]
    set y_sum [expr { $y_sum + ([$box yMin] + [$box yMax]) / 2.0 }]
  }
  set scale [expr { [llength $sinks] * [[ord::get_db_block] getDbUnitsPerMicron] }]
  set location [list [expr { $x_sum / $scale }] [expr { $y_sum / $scale }]]

  # Move the sinks onto the port net first, so that the buffer hangs there
  # even where every sink shares one leaf net
  foreach pin $sinks {
    disconnect_pin [get_nets -of_objects $pin] $pin
    connect_pin [get_nets $clock_net] $pin
  }
  estimate_parasitics -placement
  insert_buffer -buffer_cell $cell -net [get_nets $clock_net] -load_pins $sinks \
    -load_pins_on_diff_nets -buffer_name clkbuf_$name -net_name clknet_$name \
    -location $location
  puts "Clock branch $name: [llength $sinks] sinks on $cell"
}

# Find the clock sink of a register, behind its own clock inverter if it has one
proc register_clock_sink { cell_name } {
  set clock_pin [get_pins -of_objects [get_cells $cell_name] -filter "is_clock"]
  if { [llength $clock_pin] != 1 } {
    error "no single clock pin on $cell_name"
  }
  set driver [get_pins -of_objects [get_nets -of_objects $clock_pin] -filter "direction == output"]
  set driver_cell [get_cells -of_objects $driver]
  if { [string match "sg13g2_inv*" [get_property $driver_cell ref_name]] } {
    return [get_pins -of_objects $driver_cell -filter "direction == input"]
  }
  return $clock_pin
}

# Check the sinks
set sample_sinks [get_pins -of_objects [get_cells {cnt_sample* cnt_capture*}] -filter "is_clock"]
if { [llength $sample_sinks] != 8 } {
  error "expected 8 CNT sample latch clock pins, found [llength $sample_sinks]"
}
set window_sinks [list [register_clock_sink {arm$*}] [register_clock_sink {run$*}]]
set enable_sinks [list [register_clock_sink {cke$*}]]

# Insert the branches
clock_branch clk_d $sample_sinks sg13g2_buf_8 cnt_sample
clock_branch clk_d $window_sinks sg13g2_buf_4 window_outputs
clock_branch clk $enable_sinks sg13g2_buf_4 clock_enable
detailed_placement

# Repair against the finished clock network
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
