# netgen -batch source extract/lvs.tcl
# with CELL, BUILD, CDL and NETGEN_SETUP set in the environment

set cell $env(CELL)
set build $env(BUILD)
set layout_netlist $build/lvs/$cell.spice
set device_netlist $build/lvs/$cell.devices.spice
set report $build/lvs/$cell.out

# transistor classes of the layout
set file [open $layout_netlist]
set text [read $file]
close $file
set transistors {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match X* [lindex $words 0]]} {
        foreach word $words {
            if {[string match sky130_fd_pr__*fet_* $word] && $word ni $transistors} {
                lappend transistors $word
            }
        }
    }
}

# Magic calls each transistor as a subcircuit, which netgen would read as a
# black box with pins 1 to 4, while the CDL has M cards with short model names.
# Declaring every layout transistor as an M card first gives both sides the
# pins drain, gate, source and bulk, and the kit setup equates the two names.
set file [open $device_netlist w]
set index 0
foreach transistor $transistors {
    puts $file "M[incr index] drain gate source bulk $transistor"
}
close $file

set layout [readnet spice $device_netlist]
readnet spice $layout_netlist $layout
set schematic [readnet spice $env(CDL)]

# The kit setup only names the prefixed classes, so the CDL's own MOS classes
# get the same merging and tolerances here, and drop the layout-style
# properties that only the CDL carries.
foreach class [cells list -all $schematic] {
    if {[model "$schematic $class"] eq "mosfet"} {
        property "$schematic $class" parallel enable
        property "$schematic $class" parallel {l critical}
        property "$schematic $class" parallel {w add}
        property "$schematic $class" tolerance {w 0.01} {l 0.01}
        property "$schematic $class" delete mult sa sb sd nf nrd nrs area perim topography
    }
}

lvs "$layout $cell" "$schematic $cell" $env(NETGEN_SETUP) $report
