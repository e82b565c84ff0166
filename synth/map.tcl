# yosys -c synth/map.tcl, with LIBERTY, DESIGN, TOP and OUT in the environment; FLOPS=1 where the library
# holds a flip-flop. An error stops yosys, and fewer_nodes.mapping reads which step it was.
yosys -import

foreach variable {LIBERTY DESIGN TOP OUT} {
  if { ![info exists ::env($variable)] } {
    puts "Error: map.tcl needs the environment variable $variable"
    exit 1
  }
}
set liberty $::env(LIBERTY)
set top $::env(TOP)
set out $::env(OUT)

# the library's cells
set stream [open $liberty]
set text [read $stream]
close $stream
set outside "t:*"
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {
  append outside " t:$name %d"
}

# synthesis
read_verilog $::env(DESIGN)
hierarchy -check -top $top
synth -flatten -top $top
if { [info exists ::env(FLOPS)] && $::env(FLOPS) } {
  dfflibmap -liberty $liberty
}
abc -liberty $liberty
# flattening the registered top keeps a scope record of the datapath it instantiates, which is no cell
delete {t:$scopeinfo}
opt_clean
puts "check: nothing outside the library"
select -assert-none {*}$outside
tee -o $out.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out
