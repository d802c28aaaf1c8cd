proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc cut {layers x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    foreach layer $layers {
        erase $layer
    }
}

proc place {cell x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$args
}

proc new_cell {name} {
    load $name
    box values 0 0 0 0
}
