namespace eval kaklet {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable grid 0.005
    variable recording 0
    variable shapes {}
    variable offset {0 0}
    variable ports {}

    # Paint order. Gate types go over diffusion and poly, contacts over their residues.
    variable order {
        nwell ndiff pdiff mvndiff psubdiff nsubdiff poly nfetlvt pfetlvt nnfet
        ndc pdc mvndc psc nsc pc li viali m1 via1 m2 via2 m3 mimcap via3 mimcc m4
    }

    # DEVICE TYPES
    variable types [dict create \
        nfet_01v8_lvt [dict create gate nfetlvt diff ndiff contact ndc well {} \
            lmin [rule nfet_length] polygap [rule pc_ndiff_drawn]] \
        pfet_01v8_lvt [dict create gate pfetlvt diff pdiff contact pdc well nwell \
            lmin [rule pfet_length] polygap [rule pc_pdiff_drawn]] \
        nfet_03v3_nvt [dict create gate nnfet diff mvndiff contact mvndc well {} \
            lmin [rule nvt_length] polygap [rule pc_ndiff_drawn]]]
}

# snap a length in microns to the manufacturing grid
proc kaklet::snap {value} {
    variable grid
    return [expr {double([format %.3f [expr {round($value / $grid) * $grid}]])}]
}

# parse "-name value" pairs against a dict of defaults; unknown names are errors
proc kaklet::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "odd option list: $arguments"
    }
    set result $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected one of [dict keys $defaults]"
        }
        dict set result $name $value
    }
    return $result
}

# rect LAYER x0 y0 x1 y1: paint now, or record while a primitive is being built
proc kaklet::rect {layer x0 y0 x1 y1} {
    variable recording
    variable shapes
    variable offset
    set box [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]]
    set moved [shift $box {*}$offset]
    if {$recording} {
        lappend shapes [list $layer {*}$moved]
    } else {
        paint_box $layer {*}$moved
    }
    return $box
}

# at DX DY SCRIPT: run SCRIPT with every rect moved by (DX, DY); boxes it returns stay unmoved
proc kaklet::at {dx dy script} {
    variable offset
    set saved $offset
    set offset [list [+ [lindex $saved 0] $dx] [+ [lindex $saved 1] $dy]]
    set code [catch {uplevel 1 $script} result options]
    set offset $saved
    return -options $options $result
}

# set the Magic box to a rectangle given in microns
proc kaklet::set_box {x0 y0 x1 y1} {
    variable grid
    set values {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend values [format %.3fum [expr {round($value / $grid) * $grid}]]
    }
    magic::box values {*}$values
}

# paint one rectangle given in microns
proc kaklet::paint_box {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    magic::paint $layer
}

# start recording shapes in local coordinates
proc kaklet::record {} {
    variable recording
    variable shapes
    if {$recording} {
        set recording 0
        set shapes {}
        error "a kaklet primitive was left unfinished or is nested"
    }
    set recording 1
    set shapes {}
}

# bounding box of the recorded shapes
proc kaklet::extent {} {
    variable shapes
    if {![llength $shapes]} {
        error "nothing recorded"
    }
    lassign [lrange [lindex $shapes 0] 1 end] left bottom right top
    foreach shape $shapes {
        lassign [lrange $shape 1 end] x0 y0 x1 y1
        set left [min $left $x0]
        set bottom [min $bottom $y0]
        set right [max $right $x1]
        set top [max $top $y1]
    }
    return [list $left $bottom $right $top]
}

# paint the recorded shapes with their lower-left corner at (x, y); returns the offset
proc kaklet::flush {x y} {
    variable recording
    variable shapes
    variable order
    lassign [extent] left bottom
    set dx [snap [- $x $left]]
    set dy [snap [- $y $bottom]]
    set recording 0
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape name x0 y0 x1 y1
            if {$name eq $layer} {
                paint_box $layer [+ $x0 $dx] [+ $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]
            }
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "no paint order for layer [lindex $shape 0]"
        }
    }
    set shapes {}
    return [list $dx $dy]
}

# move a rectangle by (dx, dy)
proc kaklet::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [snap [+ $x0 $dx]] [snap [+ $y0 $dy]] [snap [+ $x1 $dx]] [snap [+ $y1 $dy]]]
}

# move every pin {LAYER x0 y0 x1 y1} of a dict by (dx, dy)
proc kaklet::shift_pins {pins dx dy} {
    set result {}
    dict for {name pin} $pins {
        dict set result $name [list [lindex $pin 0] {*}[shift [lrange $pin 1 end] $dx $dy]]
    }
    return $result
}

# finish a primitive: paint it at (x, y) and return bbox and pins in cell coordinates
proc kaklet::finish {x y pins} {
    set box [extent]
    lassign [flush $x $y] dx dy
    return [dict create bbox [shift $box $dx $dy] pins [shift_pins $pins $dx $dy]]
}

# grow a rectangle by dx left and right and by dy below and above
proc kaklet::grow {box dx {dy {}}} {
    if {$dy eq {}} {
        set dy $dx
    }
    lassign $box x0 y0 x1 y1
    return [list [- $x0 $dx] [- $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]]
}

# centre of a rectangle
proc kaklet::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [snap [/ [+ $x0 $x1] 2.0]] [snap [/ [+ $y0 $y1] 2.0]]]
}

# CONTACTS AND VIAS

# mcon cx cy: one li-to-met1 contact; returns the met1 pad (0.29 x 0.29)
proc kaklet::mcon {cx cy} {
    set cut [grow [list [snap $cx] [snap $cy] [snap $cx] [snap $cy]] [/ [rule mcon] 2.0]]
    rect li {*}$cut
    rect viali {*}$cut
    return [rect m1 {*}[grow $cut [rule m1_mcon]]]
}

# via1 cx cy: one met1-to-met2 via; returns the met2 pad (0.32 x 0.32)
proc kaklet::via1 {cx cy} {
    set cut [grow [list [snap $cx] [snap $cy] [snap $cx] [snap $cy]] [/ [rule via1] 2.0]]
    rect m1 {*}[grow $cut [rule m1_via1]]
    rect via1 {*}$cut
    return [rect m2 {*}[grow $cut [rule m2_via1]]]
}

# li_to_m1 BOX: mcon at the centre of an li rectangle; returns the met1 pad
proc kaklet::li_to_m1 {box} {
    return [mcon {*}[centre $box]]
}

# m1_to_m2 BOX: via1 at the centre of a met1 rectangle; returns the met2 pad
proc kaklet::m1_to_m2 {box} {
    return [via1 {*}[centre $box]]
}

# PORTS

# port NAME LAYER x0 y0 x1 y1 ?-use power|ground?: paint and label a port on metal; the build numbers ports in the schematic's order
proc kaklet::port {name layer x0 y0 x1 y1 args} {
    variable ports
    set options [options $args {-use {}}]
    set use [dict get $options -use]
    if {$use ni {{} power ground}} {
        error "port $name use $use is not power or ground"
    }
    if {$layer ni {m1 m2 m3 m4 met1 met2 met3 met4}} {
        error "port $name must be labelled on metal, not $layer"
    }
    if {[lsearch -exact -index 0 $ports $name] >= 0} {
        error "port $name labelled twice"
    }
    paint_box $layer $x0 $y0 $x1 $y1
    magic::label $name c $layer
    lappend ports [list $name $layer $x0 $y0 $x1 $y1 $use]
}

# pin_port NAME PIN: label a port on a pin {LAYER x0 y0 x1 y1}
proc kaklet::pin_port {name pin} {
    port $name {*}$pin
}
