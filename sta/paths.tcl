# Arrival of one timed path
# The caller sets libraries, netlist, design, ties, slew, loads and end_load.

foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design

# launch and capture on an ideal clock far longer than the path
create_clock -name launch -period 1000000
set_input_delay 0 -clock launch [get_ports in]
set_output_delay 0 -clock launch [get_ports out]

# side inputs, input ramp and net loads
foreach {port level} $ties {
  set_case_analysis $level [get_ports $port]
}
set_input_transition $slew [get_ports in]
foreach {net load} $loads {
  set_load $load [get_nets $net]
}
set_load $end_load [get_ports out]

# one report per launch edge, then arrivals and slews to six decimals,
# because the JSON report keeps four significant digits
foreach edge {rise fall} {
  puts "@ launch $edge"
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -format json
  puts "@ end $edge"
  foreach path_end [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] -path_delay max] {
    foreach point [get_property $path_end points] {
      set pin [get_property $point pin]
      puts "@ point $edge [get_full_name $pin] [get_property $point arrival]"
    }
  }
}
foreach pin [get_pins -hierarchical *] {
  puts "@ slew [get_full_name $pin] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
}
