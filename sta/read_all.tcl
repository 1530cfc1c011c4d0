# SDF of one mapped netlist
# The caller sets libraries, netlist, design, slew, digits, step (write or read) and sdf.

foreach library $libraries {
  read_liberty $library
}
puts "@ libraries read"

read_verilog $netlist
link_design $design
puts "@ instances [llength [get_cells *]]"
set_input_transition $slew [all_inputs]

# Annotate the delays, or write them out
if { $step == "read" } {
  read_sdf $sdf
  report_annotated_delay -cell -report_unannotated
} else {
  write_sdf -digits $digits -no_timestamp -no_version $sdf
}

# Print every cell arc delay in seconds
sta::find_delays
set scene [sta::cmd_scene]
foreach instance [get_cells *] {
  set name [get_full_name $instance]
  foreach edge [sta::instance_edges $instance] {
    set from [get_name [[[$edge from] pin] port]]
    set to [get_name [[[$edge to] pin] port]]
    foreach arc [$edge timing_arcs] {
      foreach min_max {min max} {
        set delay [$edge arc_delay $arc $scene $min_max]
        set annotated [$edge delay_annotated $arc $scene $min_max]
        puts "@ arc|$name|$from|$to|[$edge cond]|[$arc from_edge]|[$arc to_edge]|$min_max|[format %.17g $delay]|$annotated"
      }
    }
  }
}
puts "@ done"
