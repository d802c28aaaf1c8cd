set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root layout kaklet]

# SHAPES
proc cell_box {} {
    select top cell
    set box [box values]
    select clear
    return $box
}

proc cell_layers {} {
    select top cell
    select area
    set layers [lsort [lindex [what -list] 0]]
    select clear
    return $layers
}

proc set_box {box} {
    magic::box values {*}[lmap value $box {format %.3fum $value}]
}

# EXTRACTION AND DRC

# extract_cell CELL FOLDER: save CELL and write its LVS netlist; returns the netlist's path
proc extract_cell {cell folder} {
    save $cell
    extract all
    ext2spice lvs
    ext2spice
    return [file join $folder $cell.spice]
}

# A drc(full) check of a cell before its extraction drops its nfet_03v3_nvt
# from the extracted netlist (Magic 8.3.629), so every cell is extracted first.
proc full_drc {results} {
    drc style drc(full)
    dict for {cell entry} $results {
        if {[dict get $entry code]} {
            continue
        }
        load $cell
        set_box [kaklet::grow [cell_box] 2.0]
        drc check
        drc catchup

        # Plain drc count total only prints the count, the listall form returns it.
        dict set results $cell drc [dict create style [drc list style] total [drc listall count total] why [drc listall why]]
    }
    return $results
}

# RESULTS
proc write_results {path results} {
    set file [open $path w]
    puts $file $results
    close $file
}

# main NAME: run the driver's run procedure and leave Magic with its status
proc main {name} {
    if {[catch run message]} {
        puts stderr "$name: $message"
        exit 1
    }
    exit 0
}
