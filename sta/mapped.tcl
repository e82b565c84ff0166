# inputs from the environment: LIBERTY, NETLIST, TOP, and CLOCK, the clock port's name or empty for a
# combinational design, which is timed from and to a virtual clock

foreach variable {LIBERTY NETLIST TOP CLOCK} {
  if { ![info exists ::env($variable)] } {
    puts "Error: mapped.tcl needs the environment variable $variable"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

if { $::env(CLOCK) eq "" } {
  create_clock -name virtual -period 10
  set inputs [all_inputs]
} else {
  create_clock -name clock -period 10 [get_ports $::env(CLOCK)]
  set inputs [all_inputs -no_clocks]
}
set_input_delay 0 -clock [get_clocks *] $inputs
set_output_delay 0 -clock [get_clocks *] [all_outputs]
set_input_transition 0.1 $inputs
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4 -format json
exit
