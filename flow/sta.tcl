# Timing of the routed logic at one corner

# Inputs from the environment: DLL_LIB_FILES, DLL_NETLIST, DLL_SPEF, DLL_SDC_FILE, DLL_CORNER
foreach name {DLL_LIB_FILES DLL_NETLIST DLL_SPEF DLL_SDC_FILE DLL_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sta: $name is not set"
    exit 1
  }
}

# Design at one corner
foreach library $::env(DLL_LIB_FILES) {
  read_liberty $library
}
read_verilog $::env(DLL_NETLIST)
link_design dll_logic
set ::clock_tree_built 1
read_sdc $::env(DLL_SDC_FILE)
read_spef $::env(DLL_SPEF)

# Derate of 5 % on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Paths and worst slacks
report_units
report_checks -path_delay max -group_path_count 3 -digits 2
report_checks -path_delay min -group_path_count 3 -digits 2
report_parasitic_annotation -report_unannotated
puts "sta: corner = $::env(DLL_CORNER)"
puts "sta: setup_slack = [worst_slack -max]"
puts "sta: hold_slack = [worst_slack -min]"
puts "sta: derate_pct = 5"
exit 0
