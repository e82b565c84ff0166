# yosys -c synth/prove.tcl, with LIBERTY, DESIGN, TOP and MAPPED in the environment: the mapped netlist
# against the RTL. async2sync goes on both sides, because equiv_simple has no model of an asynchronous reset.
yosys -import

foreach variable {LIBERTY DESIGN TOP MAPPED} {
  if { ![info exists ::env($variable)] } {
    puts "Error: prove.tcl needs the environment variable $variable"
    exit 1
  }
}
set liberty $::env(LIBERTY)
set top $::env(TOP)

design -reset
read_verilog $::env(DESIGN)
hierarchy -check -top $top
yosys proc
flatten
async2sync
opt_clean
design -stash gold
read_liberty -ignore_miss_func $liberty
read_verilog $::env(MAPPED)
hierarchy -check -top $top
flatten
async2sync
opt_clean
design -stash gate
design -copy-from gold -as gold $top
design -copy-from gate -as gate $top
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
puts "check: equivalence"
equiv_status -assert
