# Constraints of the DLL logic
# Times are in ps and loads in fF, the units of the ASAP7 Liberty.

current_design dll_logic

# Cells of a pattern, an error where none matches
proc dll_cells {pattern} {
  set cells [get_cells $pattern]
  if {[llength $cells] == 0} {
    error "dll_logic.sdc: no cell matches $pattern"
  }
  return $cells
}

# Pins of a pattern, an error where none matches
proc dll_pins {pattern} {
  set pins [get_pins $pattern]
  if {[llength $pins] == 0} {
    error "dll_logic.sdc: no pin matches $pattern"
  }
  return $pins
}

# Clocks
set logic_period 8000
set pclk_period 5000
# clk_logic is the reference divided by eight, at most 125 MHz.
create_clock -name clk_logic -period $logic_period [get_ports clk_logic]
# pclk runs at 25 to 200 MHz and is constrained at its fastest.
create_clock -name pclk -period $pclk_period [get_ports pclk]
set_clock_uncertainty -setup 50 [get_clocks clk_logic]
set_clock_uncertainty -hold 20 [get_clocks clk_logic]
set_clock_uncertainty -setup 100 [get_clocks pclk]
set_clock_uncertainty -hold 20 [get_clocks pclk]
set_clock_transition 20 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr lock calibration_failure lock_lost}]
set analog_outputs [get_ports {band[*] mode preset_mid preset_fast pd_en}]
set asynchronous_inputs [get_ports {word[*] early outside up_long rst_n}]
set_input_transition 30 [concat $apb_inputs $asynchronous_inputs]
set_load 2 [concat $apb_outputs $analog_outputs]

# APB on pclk
set_input_delay -max [expr 0.2 * $pclk_period] -clock pclk $apb_inputs
set_input_delay -min 0 -clock pclk $apb_inputs
set_output_delay -max [expr 0.2 * $pclk_period] -clock pclk $apb_outputs
set_output_delay -min 0 -clock pclk $apb_outputs

# Controls of the analog part on clk_logic
set_output_delay -max [expr 0.2 * $logic_period] -clock clk_logic $analog_outputs
set_output_delay -min 0 -clock clk_logic $analog_outputs

# Crossings
# Each path into a synchroniser's first stage is held to the shorter period, data path only, and has no hold check.
set crossing_bound $pclk_period
set asynchronous_bound 2000

# Detector word and flags from the analog part, into the flag synchroniser
set_max_delay -ignore_clock_latency $asynchronous_bound -from [get_ports {word[*] early outside up_long}] \
  -to [dll_pins {flag_synchroniser.first*/D}]
set_false_path -hold -from [get_ports {word[*] early outside up_long}] -to [dll_pins {flag_synchroniser.first*/D}]

# Reset, asserted at once and released through the three reset synchronisers
set_false_path -from [get_ports rst_n] -to [dll_cells {pclk_reset.* toggle_reset.* logic_reset.*}]

# Bus crossings with a toggle handshake
# The source holds its bus from the request until the acknowledge returns, and the destination takes it
# two of its own periods after the request at the soonest. That hold is 10000 ps at the fastest pclk of
# 200 MHz and 16000 ps at the fastest clk_logic of 125 MHz, so the held bus is bounded to one pclk period.
set held_bus_bound $pclk_period

# Enable and start band from pclk to clk_logic: request, acknowledge and held bus
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks pclk] \
  -to [dll_pins {control_crossing.request_synchroniser.first*/D}]
set_false_path -hold -from [get_clocks pclk] -to [dll_pins {control_crossing.request_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_logic] \
  -to [dll_pins {control_crossing.acknowledge_synchroniser.first*/D}]
set_false_path -hold -from [get_clocks clk_logic] -to [dll_pins {control_crossing.acknowledge_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency $held_bus_bound -from [get_clocks pclk] \
  -to [dll_pins {control_crossing.destination_data*/D}]
set_false_path -hold -from [get_clocks pclk] -to [dll_pins {control_crossing.destination_data*/D}]

# Band, mode and state from clk_logic to pclk: request, acknowledge and held bus
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_logic] \
  -to [dll_pins {status_crossing.request_synchroniser.first*/D}]
set_false_path -hold -from [get_clocks clk_logic] -to [dll_pins {status_crossing.request_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks pclk] \
  -to [dll_pins {status_crossing.acknowledge_synchroniser.first*/D}]
set_false_path -hold -from [get_clocks pclk] -to [dll_pins {status_crossing.acknowledge_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency $held_bus_bound -from [get_clocks clk_logic] \
  -to [dll_pins {status_crossing.destination_data*/D}]
set_false_path -hold -from [get_clocks clk_logic] -to [dll_pins {status_crossing.destination_data*/D}]

# Logic toggle from clk_logic to pclk, into the toggle watch's synchroniser
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_logic] \
  -to [dll_pins {registers.toggle_synchroniser.first*/D}]
set_false_path -hold -from [get_clocks clk_logic] -to [dll_pins {registers.toggle_synchroniser.first*/D}]

# Lock, failure and loss toggle from clk_logic to pclk, into the status synchroniser
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_logic] \
  -to [dll_pins {registers.status_synchroniser.first*/D}]
set_false_path -hold -from [get_clocks clk_logic] -to [dll_pins {registers.status_synchroniser.first*/D}]

# Hold of the reference-loss watch from pclk into the logic reset synchroniser, asserted at once and released on clk_logic
set_false_path -from [get_clocks pclk] -to [dll_cells {logic_reset.*}]

# Hold of the reference-loss watch clearing pd_en with no logic clock, an asynchronous clear of the analog part
# pd_en's output delay on clk_logic counts within the bound.
set_max_delay -ignore_clock_latency $asynchronous_bound -from [get_clocks pclk] -to [get_ports pd_en]
set_false_path -hold -from [get_clocks pclk] -to [get_ports pd_en]
