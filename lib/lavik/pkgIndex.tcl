package ifneeded lavik 0.1 [list apply {{dir} {
    foreach file {lavik.tcl record.tcl topology.tcl generate.tcl layout.tcl spice.tcl tables.tcl pelgrom.tcl plot.tcl spec.tcl size.tcl settle.tcl elements.tcl} {
        source [file join $dir $file]
    }
    package provide lavik 0.1
}} $dir]
