# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
# with CELL, MAG, CDL and BUILD set in the environment

crashbackups stop
drc off

proc fail {message} {
    puts stderr "extract: $::env(CELL): $message"
    exit 1
}

proc subckt_pins {netlist cell} {
    set file [open $netlist]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail "$netlist has no .subckt $cell"
}

proc layout_pins {} {
    set pins {}
    set index [port first]
    while {$index != -1} {
        lappend pins [port $index name]
        set index [port $index next]
    }
    return $pins
}

proc extract_cell {} {
    set cell $::env(CELL)
    set mag $::env(MAG)
    set build [file normalize $::env(BUILD)]
    set work $build/magic/$cell
    set extracted $work/$cell.rc.spice
    set lvs $build/lvs/$cell.spice

    if {![file isfile $mag]} {fail "no layout $mag"}
    if {[file rootname [file tail $mag]] ne $cell} {fail "layout $mag is not named $cell"}
    set pins [subckt_pins $::env(CDL) $cell]

    # stale .res.ext files would be merged silently, so every run starts empty
    file delete -force $work
    file mkdir $work $build/extracted $build/extracted-c $build/lvs

    load [file rootname $mag]
    select top cell

    # Magic writes the layout's own port order, which must be the CDL's
    if {[lsort [layout_pins]] ne [lsort $pins]} {
        fail "layout ports [layout_pins] do not match the CDL pins $pins"
    }

    cd $work
    extract path .
    extract all

    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    if {![file isfile $cell.res.ext]} {fail "extresist wrote no $cell.res.ext"}

    # full rc netlist, whose coupling extract.sh counts once
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $extracted

    # capacitance-only netlist, for the kit baseline study
    ext2spice extresist off
    ext2spice -o $build/extracted-c/$cell.spice

    # lvs netlist without resistors, and without parasitic capacitors, which netgen would count as devices
    ext2spice lvs
    ext2spice extresist off
    ext2spice -o $lvs

    foreach netlist [list $extracted $lvs] {
        if {[subckt_pins $netlist $cell] ne $pins} {
            fail "$netlist has ports [subckt_pins $netlist $cell] where the CDL has $pins"
        }
    }
}

if {[catch extract_cell message]} {fail $message}
quit -noprompt
