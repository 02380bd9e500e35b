foreach name {liberty_files netlist input_slew wire_loads} {
  if {![info exists $name]} {
    puts "Error: chain.tcl needs the variable $name"
    exit 1
  }
}

# the kit's SIMPLE files carry timing groups on the outputs of FAx1 and HAxp5, which are
# never placed in a chain, so warning 1212 is silenced to keep the log free of warnings
suppress_msg 1212

# design
foreach library $liberty_files {
  read_liberty $library
}
read_verilog $netlist
link_design chain

# constraints
set_cmd_units -time ps -capacitance fF
set_input_transition $input_slew [get_ports chain_in]
foreach {net load} $wire_loads {
  set_load $load [get_nets $net]
}

# the side pins are tied to 1'b0 and 1'b1 in the netlist, so OpenSTA disables every arc
# whose when condition is false. The unconditional arc beside the when arcs of a pin is
# switched off too, so that only the arc of the tied side state can time a stage. OpenSTA's
# own switch for that (sta_cond_default_arcs_enabled) also drops the only arc of a pin
# without when arcs in a cell whose other pins have them (AOI21xp33 A2), so the arcs are
# switched off here by pin pair. The delay calculation still merges the slews of disabled
# arcs into the output slew unless they are disabled by constraint. The edges come back as
# one list per instance, hence the join.
foreach edge [join [get_timing_edges -of_objects [get_cells *]]] {
  if {[$edge is_disabled_constant]} {
    set_disable_timing $edge
  } elseif {[$edge cond] == ""} {
    foreach other [join [get_timing_edges -from [$edge from_pin] -to [$edge to_pin]]] {
      if {[$other cond] != ""} {
        set_disable_timing $edge
        break
      }
    }
  }
}

# paths
set symbols {^ rise v fall}
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports chain_in] -to [get_ports chain_out]]
  if {[llength $ends] != 1} {
    puts "Error: [llength $ends] paths from a $edge at chain_in to chain_out"
    exit 1
  }
  set end [lindex $ends 0]
  set arrival [sta::format_time [$end data_arrival_time] 4]
  set end_edge [dict get $symbols [$end end_transition]]

  report_checks -unconstrained -${edge}_from [get_ports chain_in] -to [get_ports chain_out] -digits 4 \
    -fields {slew} > path_$edge.rpt
  set file [open path_$edge.rpt]
  set report [read $file]
  close $file
  puts $report

  # columns: slew, delay, time, edge, pin, cell
  foreach line [split $report "\n"] {
    if {![regexp {^\s*(\S+)\s+(-?[0-9.]+)\s+-?[0-9.]+\s+([v^])\s+(\w+)/(\w+)\s+\((\w+)\)} $line \
            -> slew delay symbol instance pin cell]} {
      continue
    }
    if {[get_property [get_pins $instance/$pin] direction] == "output"} {
      puts "stage $edge $instance $cell [dict get $symbols $symbol] $delay $slew"
    }
  }
  puts "path $edge $arrival $end_edge"
}
