# The rule's layers are read from the GDS as drawn, through a technology of
# their own (checks/enclosure.tech), because the kit's input rules merge a
# tap without its implant, and an n+ diffusion in n-well, into n-tap.
namespace eval enclosure {
    variable technology [file join [file dirname [file normalize [info script]]] enclosure.tech]
    variable layers {nwell tap nsdm diff}
    variable folder ""
}

proc enclosure::fail {reason} {
    return -code error -errorcode {ENCLOSURE FAIL} $reason
}

proc enclosure::setting {name {default ""}} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [string trim $::env($name)]
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

# READING
# Magic cells are judged as the GDS that Magic writes from them.
proc enclosure::read_layout {path top} {
    variable folder
    variable technology

    if {![file exists $path]} {
        fail "layout $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "layout $path cannot be read"
    }
    if {[file size $path] == 0} {
        fail "layout $path is an empty file"
    }

    set stream $path
    switch -nocase -- [file extension $path] {
        .gds - .gds2 - .gdsii {
            set data [read_stream $stream]
        }
        .mag {
            load [file rootname $path]
            if {$top ni [cellname list allcells]} {
                fail "cell $top is not in $path"
            }
            load $top
            set stream [file join $folder written.gds]
            gds write $stream
            if {[catch {read_stream $stream} data]} {
                fail "Magic could not write cell $top of $path as GDS"
            }
            clear_cells
        }
        default {
            fail "layout $path is neither GDS nor a Magic cell"
        }
    }

    set unfolded [unfold_arrays $data]
    if {$unfolded ne $data} {
        set stream [file join $folder unfolded.gds]
        set file [open $stream wb]
        puts -nonewline $file $unfolded
        close $file
    }

    if {![file readable $technology]} {
        fail "technology file $technology cannot be read"
    }
    tech load $technology -noprompt
    if {[tech name] ne "enclosure"} {
        fail "Magic did not load $technology"
    }

    # A site setup may flatten small cells on input, which would
    # dissolve a simple readout_cell into its parent.
    gds flatten no
    gds flatglob none
    gds readonly no
    gds read $stream

    if {$top ni [cellname list allcells]} {
        fail "cell $top is not in $path"
    }
}

# Cells left from the kit's technology would be read in the check's own,
# type by type number, so they go before it is loaded. A cell in use can
# only go after its parents.
proc enclosure::clear_cells {} {
    load (UNNAMED)
    set others [lsearch -all -inline -not -exact [cellname list topcells] (UNNAMED)]
    while {[llength $others]} {
        foreach cell $others {
            cellname delete $cell -noprompt
        }
        set left [lsearch -all -inline -not -exact [cellname list topcells] (UNNAMED)]
        if {$left eq $others} {
            break
        }
        set others $left
    }
    if {[cellname list allcells] ne "(UNNAMED)"} {
        fail "Magic kept cells [cellname list allcells] of the kit's technology"
    }
}

# Magic reports a broken stream only on its console and reads on, so the
# record framing is walked here first.
proc enclosure::read_stream {path} {
    set file [open $path rb]
    set data [read $file]
    close $file

    set size [string length $data]
    set position 0
    set first -1
    set last -1
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length == 0 && $last == 4} {
            break    ;# block padding
        }
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            fail "layout $path is not well-formed GDS at byte $position"
        }
        if {$first < 0} {
            set first $type
        }
        set last $type
        incr position $length
        if {$type == 4} {
            break
        }
    }
    if {$first != 0 || $last != 4} {
        fail "layout $path is not a complete GDS library"
    }
    return $data
}

# GDS real: sign bit, excess-64 power of 16, 56-bit fraction
proc enclosure::real8 {bytes} {
    binary scan $bytes cucu7 head fraction
    set value 0.0
    foreach byte [lreverse $fraction] {
        set value [expr {($value + $byte) / 256.0}]
    }
    set value [expr {$value * 16.0 ** (($head & 0x7f) - 64)}]
    expr {$head & 0x80 ? -$value : $value}
}

# Magic reads a reference's magnification and angle rounded to an integer
# and to a multiple of 90 degrees, with a note on its console only, and it
# keeps of an array's lattice only the step along each axis of the child.
# References that Magic would misread fail here. Arrays that Magic cannot
# hold are written out as single references, in a copy of the stream.
proc enclosure::unfold_arrays {data} {
    set size [string length $data]
    set position 0
    set result ""
    set element {}
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length == 0} {
            break
        }
        set record [string range $data $position [expr {$position + $length - 1}]]
        incr position $length
        if {$type == 0x0a || $type == 0x0b} {
            set element [list $record]
        } elseif {[llength $element]} {
            lappend element $record
            if {$type == 0x11} {
                append result [reference $element]
                set element {}
            }
        } else {
            append result $record
            if {$type == 4} {
                break
            }
        }
    }
    append result [join $element ""] [string range $data $position end]
    return $result
}

# GDS record kinds: 0a SREF, 0b AREF, 10 XY, 11 ENDEL, 12 SNAME, 13 COLROW,
# 1a STRANS, 1b MAG, 1c ANGLE, 2b PROPATTR, 2c PROPVALUE
proc enclosure::kind {record} {
    binary scan $record @2cu type
    format %02x $type
}

proc enclosure::reference {records} {
    set name ?
    set flags 0
    set magnification 1.0
    set angle 0.0
    set columns 1
    set rows 1
    set points {}
    foreach record $records {
        set body [string range $record 4 end]
        switch [kind $record] {
            12 {set name [string trimright $body \0]}
            1a {binary scan $body Su flags}
            1b {set magnification [real8 $body]}
            1c {set angle [real8 $body]}
            13 {binary scan $body SS columns rows}
            10 {binary scan $body I* points}
        }
    }
    set array [expr {[kind [lindex $records 0]] eq "0b"}]

    if {$flags & 0x0006} {
        fail "a reference to $name has an absolute magnification or angle, which Magic ignores"
    }
    if {$magnification < 1 || abs($magnification - round($magnification)) > 1e-9} {
        fail "a reference to $name has magnification $magnification, which Magic rounds"
    }
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        fail "a reference to $name is turned by $angle degrees, which Magic rounds"
    }
    if {[llength $points] != ($array ? 6 : 2) || ($array && ($columns < 1 || $rows < 1))} {
        fail "a reference to $name has a garbled placement"
    }
    if {!$array} {
        return [join $records ""]
    }

    # lattice steps as the child sees them: turned back, then unmirrored
    lassign $points x0 y0 x1 y1 x2 y2
    set steps [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {$x2 - $x0}] [expr {$y2 - $y0}]]
    set local {}
    foreach {x y} $steps {
        for {set k 0} {$k < $quarter % 4} {incr k} {
            lassign [list $y [expr {-$x}]] x y
        }
        if {$flags & 0x8000} {
            set y [expr {-$y}]
        }
        lappend local $x $y
    }
    lassign $local cx cy rx ry
    if {round($magnification) == 1 && $cy == 0 && $rx == 0
            && $cx % $columns == 0 && $ry % $rows == 0} {
        return [join $records ""]
    }

    lassign $steps cx cy rx ry
    if {$cx % $columns || $cy % $columns || $rx % $rows || $ry % $rows} {
        fail "an array of $name has a lattice that does not divide into $columns x $rows"
    }
    set kept {}
    foreach record [lrange $records 1 end] {
        if {[kind $record] ni {13 10 2b 2c}} {
            lappend kept $record
        }
    }
    set end [lindex $kept end]
    set kept [lrange $kept 0 end-1]
    set result ""
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x0 + $c * $cx / $columns + $r * $rx / $rows}]
            set y [expr {$y0 + $c * $cy / $columns + $r * $ry / $rows}]
            append result [binary format SS 4 0x0a00] [join $kept ""] \
                [binary format SSII 12 0x1003 $x $y] $end
        }
    }
    return $result
}

proc enclosure::cells_below {top} {
    set cells [list $top]
    set queue [list $top]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        foreach child [cellname list children $cell] {
            if {$child ni $cells} {
                lappend cells $child
                lappend queue $child
            }
        }
    }
    return $cells
}

# Every cell of the hierarchy is written as a .mag file into the scratch
# folder and read back as text.
proc enclosure::dump {top} {
    variable folder

    # A save to a path would rename the cell, so the path is set first.
    set cells [cells_below $top]
    foreach cell $cells {
        cellname filepath $cell $folder
    }
    writeall force {*}$cells
    foreach cell $cells {
        if {![file exists [file join $folder $cell.mag]]} {
            fail "Magic did not write cell $cell"
        }
    }
    return $cells
}

# Internal units per .mag file unit, which depends on the file's magscale
proc enclosure::file_scale {numerator denominator} {
    lassign [tech lambda] lambda_internal lambda_file
    return [list [expr {$numerator * $lambda_file}] [expr {$denominator * $lambda_internal}]]
}

proc enclosure::to_internal {values scale} {
    lassign $scale numerator denominator
    if {$numerator == $denominator} {
        if {![regexp {^-?[0-9]+( -?[0-9]+)*$} [join $values " "]]} {
            fail "coordinates '$values' are not integers"
        }
        return $values
    }
    set result {}
    foreach value $values {
        if {![string is integer -strict $value]} {
            fail "coordinate '$value' is not an integer"
        }
        if {($value * $numerator) % $denominator} {
            fail "coordinate $value is off the internal grid"
        }
        lappend result [expr {$value * $numerator / $denominator}]
    }
    return $result
}

# Magic writes non-Manhattan pieces as triangles, which the search does not
# take, so they fail on the rule's layers.
proc enclosure::read_mag {path layers} {
    set file [open $path r]
    set text [read $file]
    close $file

    set scale [file_scale 1 1]
    set section ""
    set ended 0
    set paint 0
    set uses {}
    set rects [dict create]
    foreach layer $layers {
        dict set rects $layer {}
    }

    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            rect {
                if {$section ni {"" checkpaint}} {
                    incr paint
                }
                if {$section in $layers} {
                    if {[scan $line "rect %d %d %d %d%s" x0 y0 x1 y1 rest] != 4} {
                        fail "$path has a bad line '$line'"
                    }
                    dict lappend rects $section [to_internal [list $x0 $y0 $x1 $y1] $scale]
                }
            }
            tri {
                if {$section in $layers} {
                    fail "$path has non-Manhattan $section, which the check does not read"
                }
                incr paint
            }
            magscale {
                set scale [file_scale [lindex $words 1] [lindex $words 2]]
            }
            << {
                set section [lindex $words 1]
                if {$section eq "end"} {
                    set ended 1
                    break
                }
            }
            use {
                set section ""
                lappend uses [dict create child [lindex $words 1] \
                    id [string trimleft [lindex $words 2] *] \
                    array {} transform {1 0 0 0 1 0} box {}]
            }
            array - transform - box {
                if {![llength $uses]} {
                    fail "$path has '[lindex $words 0]' outside a use"
                }
                set key [lindex $words 0]
                set values [lrange $words 1 end]
                switch $key {
                    array {
                        lassign $values xlo xhi xsep ylo yhi ysep
                        lassign [to_internal [list $xsep $ysep] $scale] xsep ysep
                        set values [list $xlo $xhi $xsep $ylo $yhi $ysep]
                    }
                    transform {
                        lassign $values a b c d e f
                        lassign [to_internal [list $c $f] $scale] c f
                        set values [list $a $b $c $d $e $f]
                    }
                    box {
                        set values [to_internal $values $scale]
                    }
                }
                set use [lindex $uses end]
                dict set use $key $values
                lset uses end $use
            }
        }
    }

    if {!$ended} {
        fail "$path ends before its end marker"
    }
    foreach use $uses {
        if {[llength [dict get $use box]] != 4} {
            fail "use [dict get $use id] in $path has no bounding box"
        }
    }
    return [dict create uses $uses rects $rects paint $paint]
}

# TRANSFORMS
# A transform {a b c d e f} maps (x, y) to (a x + b y + c, d x + e y + f).
proc enclosure::compose {outer inner} {
    lassign $outer a1 b1 c1 d1 e1 f1
    lassign $inner a2 b2 c2 d2 e2 f2
    return [list \
        [expr {$a1 * $a2 + $b1 * $d2}] [expr {$a1 * $b2 + $b1 * $e2}] \
        [expr {$a1 * $c2 + $b1 * $f2 + $c1}] \
        [expr {$d1 * $a2 + $e1 * $d2}] [expr {$d1 * $b2 + $e1 * $e2}] \
        [expr {$d1 * $c2 + $e1 * $f2 + $f1}]]
}

proc enclosure::transform_box {transform box} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Array elements are offset in the child's coordinates, before the use's
# own transform, and named id[y][x] as Magic's select command takes them.
proc enclosure::elements {id array} {
    if {![llength $array]} {
        return [list $id {1 0 0 0 1 0}]
    }
    lassign $array xlo xhi xsep ylo yhi ysep
    set xstep [expr {$xhi >= $xlo ? 1 : -1}]
    set ystep [expr {$yhi >= $ylo ? 1 : -1}]
    set result {}
    for {set y $ylo} {$y != $yhi + $ystep} {incr y $ystep} {
        for {set x $xlo} {$x != $xhi + $xstep} {incr x $xstep} {
            if {$xlo != $xhi && $ylo != $yhi} {
                set name "$id\[$y\]\[$x\]"
            } elseif {$ylo != $yhi} {
                set name "$id\[$y\]"
            } else {
                set name "$id\[$x\]"
            }
            set offset [list 1 0 [expr {($x - $xlo) * $xsep}] 0 1 [expr {($y - $ylo) * $ysep}]]
            lappend result $name $offset
        }
    }
    return $result
}

# HIERARCHY
proc enclosure::walk {cell transform path target} {
    variable cells
    set found {}
    if {![dict exists $cells $cell]} {
        fail "no data for cell $cell"
    }
    foreach use [dict get $cells $cell uses] {
        set child [dict get $use child]
        set placed [compose $transform [dict get $use transform]]
        foreach {name offset} [elements [dict get $use id] [dict get $use array]] {
            set element [compose $placed $offset]
            set name [string trimleft $path/$name /]
            if {$child eq $target} {
                lappend found [list $name [transform_box $element [dict get $use box]]]
            } else {
                lappend found {*}[walk $child $element $name $target]
            }
        }
    }
    return $found
}

# Rects of the rule's layers of a cell and everything below it, in the
# cell's coordinates. Magic's own flatten drops a use's magnification, so
# the transforms are applied here.
proc enclosure::flat {cell} {
    variable cells
    variable flats
    if {[dict exists $flats $cell]} {
        return [dict get $flats $cell]
    }
    if {![dict exists $cells $cell]} {
        fail "no data for cell $cell"
    }
    set result [dict get $cells $cell rects]
    foreach use [dict get $cells $cell uses] {
        set below [flat [dict get $use child]]
        foreach {name offset} [elements [dict get $use id] [dict get $use array]] {
            set element [compose [dict get $use transform] $offset]
            dict for {layer rects} $below {
                foreach rect $rects {
                    dict lappend result $layer [transform_box $element $rect]
                }
            }
        }
    }
    dict set flats $cell $result
    return $result
}

# RING
proc enclosure::bin_rects {rects size} {
    set bins [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set by [expr {$y0 / $size}]} {$by <= ($y1 - 1) / $size} {incr by} {
            for {set bx [expr {$x0 / $size}]} {$bx <= ($x1 - 1) / $size} {incr bx} {
                dict lappend bins $bx,$by $rect
            }
        }
    }
    return $bins
}

# Rects of the bins that meet the box, clipped to it and moved so that the
# box's lower left corner is the origin
proc enclosure::clip {bins size box} {
    lassign $box x0 y0 x1 y1
    set candidates {}
    for {set by [expr {$y0 / $size}]} {$by <= ($y1 - 1) / $size} {incr by} {
        for {set bx [expr {$x0 / $size}]} {$bx <= ($x1 - 1) / $size} {incr bx} {
            if {[dict exists $bins $bx,$by]} {
                lappend candidates {*}[dict get $bins $bx,$by]
            }
        }
    }
    set result {}
    foreach rect [lsort -unique $candidates] {
        lassign $rect rx0 ry0 rx1 ry1
        if {$rx0 >= $x0 && $ry0 >= $y0 && $rx1 <= $x1 && $ry1 <= $y1} {
            lappend result [list [expr {$rx0 - $x0}] [expr {$ry0 - $y0}] \
                [expr {$rx1 - $x0}] [expr {$ry1 - $y0}]]
            continue
        }
        set cx0 [expr {max($rx0, $x0)}]
        set cy0 [expr {max($ry0, $y0)}]
        set cx1 [expr {min($rx1, $x1)}]
        set cy1 [expr {min($ry1, $y1)}]
        if {$cx0 < $cx1 && $cy0 < $cy1} {
            lappend result [list [expr {$cx0 - $x0}] [expr {$cy0 - $y0}] \
                [expr {$cx1 - $x0}] [expr {$cy1 - $y0}]]
        }
    }
    return [lsort $result]
}

# The outline is cut into a grid at every edge of well, tap and implant
# inside it, with one more row and column of free squares all round for the
# outside. A square is ring where all three cover it. The search runs from
# the outside over free squares, diagonals included, so ring pieces that
# meet only at a corner leave a way through. The ring is closed when no
# device square is reached. Coordinates are relative to the outline's lower
# left corner.
proc enclosure::inspect {width height wells taps implants devices} {
    set xs [list -1 0 $width [expr {$width + 1}]]
    set ys [list -1 0 $height [expr {$height + 1}]]
    foreach rect [concat $wells $taps $implants] {
        lassign $rect rx0 ry0 rx1 ry1
        lappend xs $rx0 $rx1
        lappend ys $ry0 $ry1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    set empty [lrepeat [expr {$nx * $ny}] 0]
    set well [mark $empty $wells $xs $ys $nx]
    set tap [mark $empty $taps $xs $ys $nx]
    set implant [mark $empty $implants $xs $ys $nx]
    set ring {}
    foreach w $well t $tap i $implant {
        lappend ring [expr {$w && $t && $i}]
    }
    set device [mark $empty $devices $xs $ys $nx]

    set free_devices 0
    foreach d $device r $ring {
        if {$d && !$r} {
            incr free_devices
        }
    }
    if {!$free_devices} {
        return [list undecided "no device inside the outline"]
    }

    set reached [flood $ring $device $nx $ny found]
    if {$found < 0} {
        return closed
    }

    set path {}
    for {set k $found} {$k >= 0} {set k [dict get $reached $k]} {
        set path [linsert $path 0 $k]
    }
    lassign [gap $ring $path $nx $ny $xs $ys] gx gy
    lassign [centre $found $nx $xs $ys] dx dy
    return [list open $gx $gy $dx $dy]
}

proc enclosure::centre {k nx xs ys} {
    set i [expr {$k % $nx}]
    set j [expr {$k / $nx}]
    list [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}] \
        [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
}

# Squares that a rect covers with some area. Rects lie on the grid's edges
# except devices, which may cover part of a square.
proc enclosure::mark {grid rects xs ys nx} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -integer -sorted -bisect $xs $x0]
        set i1 [lsearch -integer -sorted -bisect $xs [expr {$x1 - 1}]]
        set j0 [lsearch -integer -sorted -bisect $ys $y0]
        set j1 [lsearch -integer -sorted -bisect $ys [expr {$y1 - 1}]]
        for {set j $j0} {$j <= $j1} {incr j} {
            for {set i $i0} {$i <= $i1} {incr i} {
                lset grid [expr {$j * $nx + $i}] 1
            }
        }
    }
    return $grid
}

proc enclosure::neighbours {k nx ny} {
    set i [expr {$k % $nx}]
    set j [expr {$k / $nx}]
    set result {}
    foreach {di dj} {-1 0 1 0 0 -1 0 1 -1 -1 1 -1 -1 1 1 1} {
        set a [expr {$i + $di}]
        set b [expr {$j + $dj}]
        if {$a >= 0 && $a < $nx && $b >= 0 && $b < $ny} {
            lappend result [expr {$b * $nx + $a}]
        }
    }
    return $result
}

proc enclosure::outside {k nx ny} {
    set i [expr {$k % $nx}]
    set j [expr {$k / $nx}]
    expr {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1}
}

# Breadth-first search over free squares from every square outside the
# outline. Returns a dict of each reached square to the one it was reached
# from, and sets foundVar to the first device square reached, or -1.
proc enclosure::flood {ring device nx ny foundVar} {
    upvar 1 $foundVar found
    set found -1
    set reached [dict create]
    set queue {}
    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {[outside $k $nx $ny]} {
            dict set reached $k -1
            lappend queue $k
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        set k [lindex $queue $head]
        incr head
        if {[lindex $device $k]} {
            set found $k
            return $reached
        }
        foreach m [neighbours $k $nx $ny] {
            if {![lindex $ring $m] && ![dict exists $reached $m]} {
                dict set reached $m $k
                lappend queue $m
            }
        }
    }
    return $reached
}

# The gap is where the path squeezes between ring material: a diagonal
# step between two ring squares, or else the square whose free run across
# it, along an axis or a diagonal and ended by ring on both sides, is the
# narrowest, the first one on the way in among equals. Failing both, it is
# where the path enters the outline.
proc enclosure::gap {ring path nx ny xs ys} {
    set previous -1
    set entry -1
    set best -1
    set best_width 0
    foreach k $path {
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        if {$previous >= 0} {
            set pi [expr {$previous % $nx}]
            set pj [expr {$previous / $nx}]
            if {$pi != $i && $pj != $j
                    && [lindex $ring [expr {$pj * $nx + $i}]]
                    && [lindex $ring [expr {$j * $nx + $pi}]]} {
                return [list [lindex $xs [expr {max($i, $pi)}]] [lindex $ys [expr {max($j, $pj)}]]]
            }
        }
        set previous $k
        if {[outside $k $nx $ny]} {
            continue
        }
        if {$entry < 0} {
            set entry $k
        }
        foreach {di dj} {1 0 0 1 1 1 1 -1} {
            set width [span $ring $i $j $di $dj $nx $ny $xs $ys]
            if {$width ne "" && ($best < 0 || $width < $best_width)} {
                set best $k
                set best_width $width
            }
        }
    }
    if {$best >= 0} {
        return [centre $best $nx $xs $ys]
    }
    return [centre $entry $nx $xs $ys]
}

# Free run through square (i, j) along the step (di, dj) between ring
# squares at both ends, as the distance between their facing corners, or
# "" where it reaches the outside.
proc enclosure::span {ring i j di dj nx ny xs ys} {
    set ends {}
    foreach sign {-1 1} {
        set a $i
        set b $j
        while 1 {
            incr a [expr {$sign * $di}]
            incr b [expr {$sign * $dj}]
            if {[outside [expr {$b * $nx + $a}] $nx $ny]} {
                return ""
            }
            if {[lindex $ring [expr {$b * $nx + $a}]]} {
                break
            }
        }
        lappend ends $a $b
    }
    lassign $ends a0 b0 a1 b1
    set dx [expr {$di ? [lindex $xs [expr {max($a0, $a1)}]] - [lindex $xs [expr {min($a0, $a1) + 1}]] : 0}]
    set dy [expr {$dj ? [lindex $ys [expr {max($b0, $b1)}]] - [lindex $ys [expr {min($b0, $b1) + 1}]] : 0}]
    expr {hypot($dx, $dy)}
}

# REPORT
proc enclosure::microns {value} {
    variable micron
    return [format %.3f [expr {$value * $micron}]]
}

proc enclosure::run {} {
    variable folder
    variable cells
    variable flats
    variable micron
    variable layers

    set layout [setting LAYOUT]
    set top [setting TOP readout_column]
    set target [setting CELL readout_cell]
    set expected [setting COUNT 64]
    if {![string is digit -strict $expected] || $expected < 1} {
        fail "COUNT must be a positive integer, not '$expected'"
    }
    puts "enclosure: layout $layout, top $top, cell $target, count $expected"

    set folder [exec mktemp -d -t enclosure.XXXXXX]
    read_layout [file normalize $layout] $top
    set micron [expr {round([cif scale out] * 1e7) / 1e7}]

    set cells [dict create]
    foreach cell [dump $top] {
        dict set cells $cell [read_mag [file join $folder $cell.mag] $layers]
    }
    set flats [dict create]
    set geometry [flat $top]
    set wells [dict get $geometry nwell]
    set taps [dict get $geometry tap]
    set implants [dict get $geometry nsdm]
    set devices [dict get $geometry diff]

    set reasons {}
    if {![dict get $cells $top paint] && ![llength [dict get $cells $top uses]]} {
        lappend reasons "cell $top is empty"
    }

    # INSTANCES
    set found [walk $top {1 0 0 0 1 0} "" $target]
    set count [llength $found]
    puts "instances: $count"
    if {$count != $expected} {
        lappend reasons "found $count $target instances below $top, expected $expected"
    }

    if {[dict exists $cells $target] && ![dict get $cells $target paint]
            && ![llength [dict get $cells $target uses]]} {
        lappend reasons "cell $target is empty"
    }

    # ordered by lower edge, then left edge, then name
    set found [lsort -index 0 $found]
    set found [lsort -integer -index {1 0} $found]
    set found [lsort -integer -index {1 1} $found]

    # Instances whose clipped geometry is the same up to a shift share one
    # result, which keeps a regular array to a few searches.
    set size 2000
    set well_bins [bin_rects $wells $size]
    set tap_bins [bin_rects $taps $size]
    set implant_bins [bin_rects $implants $size]
    set device_bins [bin_rects $devices $size]
    set results [dict create]
    set open {}
    set undecided {}
    foreach instance $found {
        lassign $instance name box
        lassign $box x0 y0 x1 y1
        set key [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
            [clip $well_bins $size $box] [clip $tap_bins $size $box] \
            [clip $implant_bins $size $box] [clip $device_bins $size $box]]
        if {![dict exists $results $key]} {
            dict set results $key [inspect {*}$key]
        }
        set result [dict get $results $key]
        set outline [lmap value $box {microns $value}]
        switch [lindex $result 0] {
            closed {}
            open {
                lassign $result - gx gy dx dy
                set place "[microns [expr {$x0 + $gx}]] [microns [expr {$y0 + $gy}]]"
                set reach "[microns [expr {$x0 + $dx}]] [microns [expr {$y0 + $dy}]]"
                puts "open: $name outline $outline gap at $place reaches a device at $reach"
                lappend open "$name gap at $place"
            }
            undecided {
                puts "undecided: $name outline $outline, [lindex $result 1]"
                lappend undecided "$name, [lindex $result 1]"
            }
        }
    }
    if {[llength $open]} {
        lappend reasons "[llength $open] of $count $target rings not closed, first [lindex $open 0]"
    }
    if {[llength $undecided]} {
        lappend reasons "[llength $undecided] of $count $target rings undecided, first [lindex $undecided 0]"
    }

    if {[llength $reasons]} {
        fail [join $reasons "; "]
    }
    return $count
}

# MAIN
set status [catch {enclosure::run} result options]
if {$enclosure::folder ne "" && [file isdirectory $enclosure::folder]} {
    file delete -force $enclosure::folder
}
if {$status == 0} {
    puts "ENCLOSURE PASS: $result instances"
    exit 0
}
if {[dict get $options -errorcode] ne {ENCLOSURE FAIL}} {
    puts stderr [dict get $options -errorinfo]
    set result "Tcl error: $result"
}
puts "ENCLOSURE FAIL: [string map {\n " "} $result]"
exit 1
