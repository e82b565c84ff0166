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
}
exit
