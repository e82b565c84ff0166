# inputs from the environment: LIBERTY, VERILOG, TOP and SDF

foreach variable {LIBERTY VERILOG TOP SDF} {
  if { ![info exists ::env($variable)] } {
    puts "Error: read_sdf.tcl needs the environment variable $variable"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
read_sdf $::env(SDF)
report_annotated_delay -report_unannotated
exit
