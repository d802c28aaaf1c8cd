source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# bbox of LAYER inside BOX, or {} where there is none
proc extent {layer box} {
    set_box $box
    select clear
    select area $layer
    set result [select bbox]
    select clear
    if {[lindex $result 0] >= [lindex $result 2]} {
        return {}
    }
    return $result
}

proc run {} {
    global env
    package require kaklet
    set edges [kaklet::read_edges $env(EDGES)]
    lassign [dict get $edges outline] width height
    units microns
    cd $env(MAG)
    load $env(CELL)

    # Every record is {kind net side box extent}, extent being what the layer covers of the box.
    select top cell
    set results [list [list outline - - [list 0 0 $width $height] [box values]]]
    select clear
    foreach track [dict get $edges vertical] {
        dict with track {}
        set box [list $low 0 $high $height]
        lappend results [list vertical $net - $box [extent $layer $box]]
    }
    foreach track [dict get $edges horizontal] {
        dict with track {}
        set box [list 0 $low $width $high]
        lappend results [list horizontal $net - $box [extent $layer $box]]
    }
    foreach band [dict get $edges band] {
        dict with band {}
        set right [expr {$width - $low}]
        set top [expr {$height - $low}]
        foreach side {bottom top left right} box [list \
                [list $low $low $right $high] [list $low [expr {$height - $high}] $right $top] \
                [list $low $low $high $top] [list [expr {$width - $high}] $low $right $top]] {
            lappend results [list band $net $side $box [extent $layer $box]]
        }
    }
    foreach pin [dict get $edges pin] {
        dict with pin {}
        lappend results [list pin $net - $box [extent $layer $box]]
    }
    write_results $env(OUT) $results
}

main tracks.tcl
