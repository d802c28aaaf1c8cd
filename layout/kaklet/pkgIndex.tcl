package ifneeded kaklet 0.1 [list apply {{dir} {
    foreach file {draw.tcl device.tcl ring.tcl logic.tcl matched.tcl stack.tcl} {
        source [file join $dir $file]
    }
    package provide kaklet 0.1
}} $dir]
