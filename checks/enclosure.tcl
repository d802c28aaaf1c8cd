namespace eval enclosure {
    variable well_types {nwell}
    variable tap_types {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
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
proc enclosure::read_layout {path top} {
    if {![file exists $path]} {
        fail "layout $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "layout $path cannot be read"
    }
    if {[file size $path] == 0} {
        fail "layout $path is an empty file"
    }

    switch -nocase -- [file extension $path] {
        .gds - .gds2 - .gdsii {
            check_gds $path
            # A site setup may flatten small cells on input, which would
            # dissolve a simple readout_cell into its parent.
            gds flatten no
            gds flatglob none
            gds readonly no
            gds read $path
        }
        .mag {
            load [file rootname $path]
        }
        default {
            fail "layout $path is neither GDS nor a Magic cell"
        }
    }

    if {$top ni [cellname list allcells]} {
        fail "cell $top is not in $path"
    }
}

# Magic reports a broken stream only on its console and reads on, so the
# record framing is walked here first.
proc enclosure::check_gds {path} {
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

proc enclosure::unused_name {base} {
    set name $base
    set n 0
    while {$name in [cellname list allcells]} {
        set name ${base}_[incr n]
    }
    return $name
}

# Every cell of the hierarchy and a flat copy of the top are written as
# .mag files into the scratch folder and read back as text.
proc enclosure::dump {top} {
    variable folder

    set flat [unused_name enclosure_flat]
    load $top
    flatten -nolabels $flat

    # A save to a path would rename the cell, so the path is set first.
    set cells [concat [cells_below $top] [list $flat]]
    foreach cell $cells {
        cellname filepath $cell $folder
    }
    writeall force {*}$cells
    foreach cell $cells {
        if {![file exists [file join $folder $cell.mag]]} {
            fail "Magic did not write cell $cell"
        }
    }
    return $flat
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
        if {[string match "rect *" $line]} {
            if {$section ni {"" checkpaint}} {
                incr paint
            }
            if {$section in $layers} {
                if {[scan $line "rect %d %d %d %d%s" x0 y0 x1 y1 rest] != 4} {
                    fail "$path has a bad line '$line'"
                }
                dict lappend rects $section [to_internal [list $x0 $y0 $x1 $y1] $scale]
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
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

proc enclosure::mark {grid rects xindex yindex nx} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set j [dict get $yindex $y0]} {$j < [dict get $yindex $y1]} {incr j} {
            for {set i [dict get $xindex $x0]} {$i < [dict get $xindex $x1]} {incr i} {
                lset grid [expr {$j * $nx + $i}] 1
            }
        }
    }
    return $grid
}

# The outline is cut into a grid at every edge of well and tap inside it,
# so the grid is exact at any gap width. A square of the grid is ring where
# both well and tap cover it. The ring is closed when no 4-connected path of
# other squares leads from the centre to the outline. Coordinates here are
# relative to the outline's lower left corner.
proc enclosure::inspect {width height wells taps} {
    set xs [list 0 $width]
    set ys [list 0 $height]
    foreach rect [concat $wells $taps] {
        lassign $rect rx0 ry0 rx1 ry1
        lappend xs $rx0 $rx1
        lappend ys $ry0 $ry1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set yindex [dict create]
    set n 0
    foreach x $xs {
        dict set xindex $x $n
        incr n
    }
    set n 0
    foreach y $ys {
        dict set yindex $y $n
        incr n
    }

    set empty [lrepeat [expr {$nx * $ny}] 0]
    set well [mark $empty $wells $xindex $yindex $nx]
    set tap [mark $empty $taps $xindex $yindex $nx]
    set ring {}
    foreach w $well t $tap {
        lappend ring [expr {$w && $t}]
    }

    # square holding the centre
    set ci 0
    while {$ci < $nx - 1 && 2 * [lindex $xs [expr {$ci + 1}]] <= $width} {
        incr ci
    }
    set cj 0
    while {$cj < $ny - 1 && 2 * [lindex $ys [expr {$cj + 1}]] <= $height} {
        incr cj
    }
    set centre [expr {$cj * $nx + $ci}]

    # A centre on ring material starts the search from the free square
    # nearest to it.
    set start $centre
    if {[lindex $ring $centre]} {
        set start [nearest_free $ring $xs $ys [expr {$width / 2.0}] [expr {$height / 2.0}]]
        if {$start < 0} {
            return [list undecided "ring material covers the whole outline"]
        }
    }

    set reached [flood $ring $nx $ny $start leak]
    if {$leak < 0} {
        return closed
    }

    # The gap is placed at the first square beside ring material on the way
    # back from the outline, or at the outline where no ring is met.
    set gap $leak
    for {set k $leak} {$k >= 0} {set k [dict get $reached $k]} {
        if {[beside_ring $ring $k $nx $ny]} {
            set gap $k
            break
        }
    }
    set i [expr {$gap % $nx}]
    set j [expr {$gap / $nx}]
    set gx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
    set gy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
    return [list open $gx $gy]
}

proc enclosure::nearest_free {ring xs ys x y} {
    set nx [expr {[llength $xs] - 1}]
    set best -1
    set best_distance 0
    set k 0
    foreach material $ring {
        if {!$material} {
            set i [expr {$k % $nx}]
            set j [expr {$k / $nx}]
            set dx [expr {max([lindex $xs $i] - $x, $x - [lindex $xs [expr {$i + 1}]], 0)}]
            set dy [expr {max([lindex $ys $j] - $y, $y - [lindex $ys [expr {$j + 1}]], 0)}]
            set distance [expr {$dx * $dx + $dy * $dy}]
            if {$best < 0 || $distance < $best_distance} {
                set best $k
                set best_distance $distance
            }
        }
        incr k
    }
    return $best
}

proc enclosure::neighbours {k nx ny} {
    set i [expr {$k % $nx}]
    set j [expr {$k / $nx}]
    set result {}
    if {$i > 0} {lappend result [expr {$k - 1}]}
    if {$i < $nx - 1} {lappend result [expr {$k + 1}]}
    if {$j > 0} {lappend result [expr {$k - $nx}]}
    if {$j < $ny - 1} {lappend result [expr {$k + $nx}]}
    return $result
}

proc enclosure::on_outline {k nx ny} {
    set i [expr {$k % $nx}]
    set j [expr {$k / $nx}]
    return [expr {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1}]
}

proc enclosure::beside_ring {ring k nx ny} {
    foreach m [neighbours $k $nx $ny] {
        if {[lindex $ring $m]} {
            return 1
        }
    }
    return 0
}

# Breadth-first search over free squares from start. Returns a dict of each
# reached square to the one it was reached from, and sets leakVar to the
# first square on the outline reached, or -1 when none is.
proc enclosure::flood {ring nx ny start leakVar} {
    upvar 1 $leakVar leak
    set leak -1
    set reached [dict create $start -1]
    set queue [list $start]
    set head 0
    while {$head < [llength $queue]} {
        set k [lindex $queue $head]
        incr head
        if {[on_outline $k $nx $ny]} {
            set leak $k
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

# REPORT
proc enclosure::microns {value} {
    variable micron
    return [format %.3f [expr {$value * $micron}]]
}

proc enclosure::run {} {
    variable folder
    variable cells
    variable micron
    variable well_types
    variable tap_types

    set layout [setting LAYOUT]
    set top [setting TOP readout_column]
    set target [setting CELL readout_cell]
    set expected [setting COUNT 64]
    if {![string is digit -strict $expected] || $expected < 1} {
        fail "COUNT must be a positive integer, not '$expected'"
    }
    puts "enclosure: layout $layout, top $top, cell $target, count $expected"

    read_layout [file normalize $layout] $top
    set micron [expr {round([cif scale out] * 1e7) / 1e7}]

    set folder [exec mktemp -d -t enclosure.XXXXXX]
    set flat [dump $top]

    set cells [dict create]
    foreach cell [cells_below $top] {
        dict set cells $cell [read_mag [file join $folder $cell.mag] {}]
    }
    set flat_data [read_mag [file join $folder $flat.mag] [concat $well_types $tap_types]]

    set wells {}
    foreach type $well_types {
        lappend wells {*}[dict get $flat_data rects $type]
    }
    set taps {}
    foreach type $tap_types {
        lappend taps {*}[dict get $flat_data rects $type]
    }

    set reasons {}
    if {![dict get $flat_data paint] && ![llength [dict get $cells $top uses]]} {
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
    set results [dict create]
    set open {}
    foreach instance $found {
        lassign $instance name box
        lassign $box x0 y0 x1 y1
        set key [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
            [clip $well_bins $size $box] [clip $tap_bins $size $box]]
        if {![dict exists $results $key]} {
            dict set results $key [inspect {*}$key]
        }
        set result [dict get $results $key]
        set outline [lmap value $box {microns $value}]
        switch [lindex $result 0] {
            closed {}
            open {
                lassign $result - gx gy
                set place "[microns [expr {$x0 + $gx}]] [microns [expr {$y0 + $gy}]]"
                puts "open: $name outline $outline gap at $place"
                lappend open "$name gap at $place"
            }
            undecided {
                puts "undecided: $name outline $outline, [lindex $result 1]"
                lappend open "$name undecided, [lindex $result 1]"
            }
        }
    }
    if {[llength $open]} {
        lappend reasons "[llength $open] of $count $target rings not closed, first [lindex $open 0]"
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
