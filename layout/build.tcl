set layout [file dirname [file normalize [info script]]]
set root [file dirname $layout]

# find_label NAME: put the box on the top cell's label NAME and check that it sits on metal
proc find_label {name} {
    box values -1 -1 -1 -1
    set nowhere [box values]
    findlabel $name
    if {[box values] eq $nowhere} {
        return 0
    }
    select clear
    select area labels
    set layers [setlabel layer]
    select clear
    foreach layer $layers {
        if {![regexp {^metal[1-5]$} $layer]} {
            error "port $name is labelled on $layer, not on metal"
        }
    }
    return 1
}

# make_ports CELL ORDER: number the labelled ports in ORDER, whether drawn by kaklet::port or by plain labels
proc make_ports {cell order} {
    box values 0 0 0 0
    foreach port $kaklet::ports {
        if {[lindex $port 0] ni $order} {
            error "$cell label [lindex $port 0] is not a port of the schematic"
        }
    }
    set index 0
    foreach name $order {
        incr index
        if {[port $name index] ne ""} {
            port $name index $index
            continue
        }
        set port [lsearch -inline -exact -index 0 $kaklet::ports $name]
        if {$port ne ""} {
            kaklet::set_box {*}[lrange $port 2 5]
        } elseif {![find_label $name]} {
            error "$cell port $name has no label"
        }
        port make $index
        if {[lindex $port 6] ne ""} {
            port use [lindex $port 6]
        }
    }
    set index 0
    foreach name $order {
        incr index
        if {[port $index name] ne $name} {
            error "port $index of $cell is [port $index name], expected $name"
        }
    }
    if {[port last] != [llength $order]} {
        error "$cell has [port last] ports, the schematic [llength $order]"
    }
}

if {[catch {
    if {![info exists env(CELL)] || $env(CELL) eq ""} {
        error "set CELL to the cell to build"
    }
    set cell $env(CELL)
    set script [file join $layout $cell.tcl]
    set netlist [file join $root build netlist $cell.spice]
    foreach file [list $script $netlist] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    lappend auto_path [file join $layout kaklet]
    package require kaklet
    set order [kaklet::subckt_ports $netlist $cell]
    random seed 1
    drc off

    load $cell
    if {[cellname filepath $cell] ne ""} {
        error "cell $cell was read from [cellname filepath $cell], expected a new cell"
    }
    uplevel #0 [list source $script]
    load $cell
    make_ports $cell $order

    # OUTPUTS
    set magdir [file join $root build mag]
    file mkdir $magdir [file join $root build gds]
    foreach name [cellname list allcells] {
        if {$name eq "(UNNAMED)"} {
            continue
        }
        load $name
        cellname filepath $name $magdir
        save
    }
    load $cell
    gds write [file join $root build gds $cell.gds]
    puts "build: wrote $cell with ports $order"
} message]} {
    puts stderr "build: $message"
    puts stderr $errorInfo
    exit 1
}
exit 0
