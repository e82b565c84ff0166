# inputs from the environment: LIBERTY, VERILOG, TOP (the top module) and SPEF

foreach variable {LIBERTY VERILOG TOP SPEF} {
  if { ![info exists ::env($variable)] } {
    puts "Error: read_spef.tcl needs the environment variable $variable"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
read_spef $::env(SPEF)

# annotation
report_parasitic_annotation -report_unannotated

# the annotation report names drivers, so give the net of each
foreach net [get_nets *] {
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
    puts "driver [get_full_name $pin] net [get_full_name $net]"
  }
}
# an input port's net carries the port's name
foreach port [all_inputs] {
  puts "driver [get_full_name $port] net [get_full_name $port]"
}

report_checks -unconstrained -group_path_count 1 -fields {slew cap}

exit
