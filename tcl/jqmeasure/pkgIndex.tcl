package ifneeded jqmeasure 1.0 [list apply {{dir} {
    foreach name {common raw noise wave netlist model deck sweep} {
        source [file join $dir $name.tcl]
    }
    package provide jqmeasure 1.0
}} $dir]
