package ifneeded kaklet 0.1 [list apply {{dir} {
    foreach file {rules.tcl draw.tcl device.tcl ring.tcl logic.tcl matched.tcl stack.tcl rows.tcl route.tcl edges.tcl netlist.tcl} {
        source [file join $dir $file]
    }
    package provide kaklet 0.1
}} $dir]
