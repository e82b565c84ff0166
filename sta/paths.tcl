# inputs from the environment: LIBERTY, VERILOG, TOP, SPEF (a list), CASES (port and level pairs), INPUT and
# OUTPUT (the path's ports), INPUT_SLEW (library time unit), OUTPUT_LOAD (library capacitance unit), EDGE
# (rise or fall at the input) and, where the SDF is wanted, SDF

foreach variable {LIBERTY VERILOG TOP SPEF CASES INPUT OUTPUT INPUT_SLEW OUTPUT_LOAD EDGE} {
  if { ![info exists ::env($variable)] } {
    puts "Error: paths.tcl needs the environment variable $variable"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
foreach spef $::env(SPEF) {
  read_spef $spef
}

# side inputs at the states the tables hold
foreach {port level} $::env(CASES) {
  set_case_analysis $level [get_ports $port]
}
set_input_transition $::env(INPUT_SLEW) [get_ports $::env(INPUT)]
set_load $::env(OUTPUT_LOAD) [get_ports $::env(OUTPUT)]

puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"
puts "ranges begin"
report_check_types -max_slew -max_capacitance -violators
puts "ranges end"
puts "path begin"
report_checks -$::env(EDGE)_from [get_ports $::env(INPUT)] -to [get_ports $::env(OUTPUT)] -unconstrained \
  -fields {slew cap} -digits 6 -format json
puts "path end"

if { [info exists ::env(SDF)] } {
  write_sdf -digits 6 $::env(SDF)

  # write_sdf gives a three-state arc one IOPATH with the two enable delays, which read_sdf annotates onto
  # neither the enable nor the disable arc, so every three-state delay is printed for the six-value form
  puts "three-state begin"
  foreach cell [get_cells *] {
    foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
      foreach arc [$edge timing_arcs] {
        if { [$arc role] == "tristate enable" || [$arc role] == "tristate disable" } {
          puts "[get_full_name $cell] [get_property [$edge from_pin] lib_pin_name]\
            [get_property [$edge to_pin] lib_pin_name] [$arc to_edge] [$edge arc_delay_strings $arc 0 6]"
        }
      }
    }
  }
  puts "three-state end"
}
exit
