package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks enclosure.tcl]
set second [file join $root checks enclosure_klayout.py]
set draw [file join $root tests cases enclosure draw.tcl]
set work [file join $root build tests enclosure]
set magic [list magic -dnull -noconsole \
    -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

file delete -force $work
file mkdir $work

# HELPERS
proc in_folder {folder script} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

# Every layout is drawn by one Magic run, made at the first request.
set drawn 0
set cases {clean clean.mag gap no_tap short deep single north south east west
    well_cut tap_cut patched_left patched_right island island_north spoke spoke_south slit bare empty}

proc layout {case {format gds}} {
    if {!$::drawn} {
        set ::drawn 1
        in_folder $::work {
            exec env CASES=$::cases OUT=$::work {*}$::magic $::draw \
                < /dev/null > draw.log 2>@1
        }
    }
    if {$format eq "mag"} {
        set path [file join $::work $case readout_column.mag]
    } else {
        set path [file join $::work $case.gds]
    }
    if {![file exists $path]} {
        error "draw.tcl wrote no $path"
    }
    return $path
}

proc exit_code {options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "command did not finish: $code"
    }
    return [lindex $code 2]
}

# Runs the check with the given environment settings, once per setting list.
proc enclosure {args} {
    if {[dict exists $::results $args]} {
        return [dict get $::results $args]
    }
    set output [file join $::work check.out]
    set code 0
    in_folder $::work {
        if {[catch {exec env -u LAYOUT -u TOP -u CELL -u COUNT {*}$args \
                {*}$::magic $::check < /dev/null > $output 2> check.err} message options]} {
            set code [exit_code $options]
        }
    }
    set file [open $output]
    set text [string trimright [read $file] \n]
    close $file
    set result [dict create code $code last [lindex [split $text \n] end] text $text]
    dict set ::results $args $result
    return $result
}
set results [dict create]

proc outcome {result} {
    list [dict get $result code] [dict get $result last]
}

proc gap_line {result name} {
    foreach line [split [dict get $result text] \n] {
        if {[string first "open: $name " $line] == 0} {
            return $line
        }
    }
    return ""
}

# True when the reported gap lies within 0.3 um of the cut.
proc gap_near {line x0 y0 x1 y1} {
    if {![regexp {gap at (-?[0-9.]+) (-?[0-9.]+)} $line - x y]} {
        return "no place in '$line'"
    }
    expr {$x >= $x0 - 0.3 && $x <= $x1 + 0.3 && $y >= $y0 - 0.3 && $y <= $y1 + 0.3}
}

proc instances {text} {
    if {[regexp -line {^instances: ([0-9]+)$} $text - count]} {
        return $count
    }
    return none
}

proc klayout {path count} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) $::second $path readout_column readout_cell $count \
            2> [file join $::work klayout.err]} text options]} {
        set code [exit_code $options]
        set text [string map {"\nchild process exited abnormally" ""} $text]
    }
    return [dict create code $code last [lindex [split $text \n] end] text $text]
}

# CLEAN
test enclosure-1.1 {64 closed rings two levels down pass} -body {
    outcome [enclosure LAYOUT=[layout clean] COUNT=64]
} -result {0 {ENCLOSURE PASS: 64 instances}}

test enclosure-1.2 {the same layout read as Magic cells passes} -body {
    outcome [enclosure LAYOUT=[layout clean mag] TOP=readout_column COUNT=64]
} -result {0 {ENCLOSURE PASS: 64 instances}}

test enclosure-1.3 {cells one level deeper in mirrored wrappers are found} -body {
    outcome [enclosure LAYOUT=[layout deep] COUNT=64]
} -result {0 {ENCLOSURE PASS: 64 instances}}

test enclosure-1.4 {one closed ring with COUNT=1 passes} -body {
    outcome [enclosure LAYOUT=[layout single] COUNT=1 CELL=readout_cell]
} -result {0 {ENCLOSURE PASS: 1 instances}}

# GAPS
# Every cut is 0.005 um wide. The single cell sits at (3, 7) in the top cell.
test enclosure-2.1 {a cut master fails all 64 and names the lowest left} -body {
    outcome [enclosure LAYOUT=[layout gap] COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: 64 of 64 readout_cell rings not closed, first readout_array_0/readout_row_0/readout_cell_0\[0\] gap at *}}

test enclosure-2.2 {the first gap is placed at the cut} -body {
    set result [enclosure LAYOUT=[layout gap] COUNT=64]
    gap_near [dict get $result last] 17 23.5 17.005 25
} -result 1

test enclosure-2.3 {a gap in a mirrored row is placed at the mirrored cut} -body {
    set result [enclosure LAYOUT=[layout gap] COUNT=64]
    gap_near [gap_line $result readout_array_0/readout_row_1/readout_cell_0\[0\]] 17 25 17.005 26.5
} -result 1

foreach {number side box} {
    4 north {10 25.5 10.005 27}
    5 south {21 7 21.005 8.5}
    6 west {3 11 4.5 11.005}
    7 east {26.5 22 28 22.005}
} {
    test enclosure-2.$number "a cut on the $side side fails at the cut" -body {
        set result [enclosure LAYOUT=[layout $side] COUNT=1]
        list [dict get $result code] \
            [string match "ENCLOSURE FAIL: 1 of 1 readout_cell rings not closed, first readout_cell_0 gap at *" \
                [dict get $result last]] \
            [gap_near [dict get $result last] {*}$box]
    } -result {1 1 1}
}

test enclosure-2.8 {a cut in the well alone fails} -body {
    set result [enclosure LAYOUT=[layout well_cut] COUNT=1]
    list [dict get $result code] [gap_near [dict get $result last] 10 25.5 10.005 27]
} -result {1 1}

test enclosure-2.9 {a cut in the tap alone fails} -body {
    set result [enclosure LAYOUT=[layout tap_cut] COUNT=1]
    list [dict get $result code] [gap_near [dict get $result last] 10 25.5 10.005 27]
} -result {1 1}

# The parent closes the cut of one of two cells, so the other is the one.
test enclosure-2.10 {the open right cell is named when the left is patched} -body {
    outcome [enclosure LAYOUT=[layout patched_left] COUNT=2]
} -match glob -result {1 {ENCLOSURE FAIL: 1 of 2 readout_cell rings not closed, first readout_cell_1 gap at *}}

test enclosure-2.11 {the open left cell is named when the right is patched} -body {
    outcome [enclosure LAYOUT=[layout patched_right] COUNT=2]
} -match glob -result {1 {ENCLOSURE FAIL: 1 of 2 readout_cell rings not closed, first readout_cell_0 gap at *}}

test enclosure-2.12 {the patched pair places the gap at the open cut} -body {
    list [gap_near [dict get [enclosure LAYOUT=[layout patched_left] COUNT=2] last] 32 18.5 32.005 20] \
        [gap_near [dict get [enclosure LAYOUT=[layout patched_right] COUNT=2] last] 7 18.5 7.005 20]
} -result {1 1}

# Ring material on the centre moves the start to the nearest free place.
test enclosure-2.13 {a closed ring around ring material on the centre passes} -body {
    outcome [enclosure LAYOUT=[layout island] COUNT=1]
} -result {0 {ENCLOSURE PASS: 1 instances}}

test enclosure-2.14 {a cut ring around ring material on the centre fails} -body {
    set result [enclosure LAYOUT=[layout island_north] COUNT=1]
    list [dict get $result code] [gap_near [dict get $result last] 10 25.5 10.005 27]
} -result {1 1}

test enclosure-2.15 {a closed ring joined to ring material on the centre passes} -body {
    outcome [enclosure LAYOUT=[layout spoke] COUNT=1]
} -result {0 {ENCLOSURE PASS: 1 instances}}

test enclosure-2.16 {a cut ring joined to ring material on the centre fails} -body {
    set result [enclosure LAYOUT=[layout spoke_south] COUNT=1]
    list [dict get $result code] [gap_near [dict get $result last] 21 7 21.005 8.5]
} -result {1 1}

test enclosure-2.17 {a narrow slit behind a wide cut is named as the gap} -body {
    set result [enclosure LAYOUT=[layout slit] COUNT=1]
    list [dict get $result code] [gap_near [dict get $result last] 11 24 11.1 24.7]
} -result {1 1}

# NO TAP
test enclosure-3.1 {a well ring without tap fails} -body {
    outcome [enclosure LAYOUT=[layout no_tap] COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: 64 of 64 readout_cell rings not closed, first *}}

# EMPTY AND BROKEN INPUT
test enclosure-4.1 {an empty top cell fails} -body {
    outcome [enclosure LAYOUT=[layout empty] COUNT=64]
} -result {1 {ENCLOSURE FAIL: cell readout_column is empty; found 0 readout_cell instances below readout_column, expected 64}}

test enclosure-5.1 {a missing file fails} -body {
    outcome [enclosure LAYOUT=[file join $work missing.gds] COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: layout */missing.gds does not exist}}

test enclosure-5.2 {a file of text named .gds fails} -setup {
    set path [file join $work garbled.gds]
    set file [open $path w]
    puts $file "not a layout"
    close $file
} -body {
    outcome [enclosure LAYOUT=$path COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: layout */garbled.gds is not well-formed GDS at byte 0}}

test enclosure-5.3 {a GDS file cut short fails} -setup {
    set file [open [layout clean] rb]
    set data [read $file]
    close $file
    set path [file join $work truncated.gds]
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 [expr {[string length $data] - 10}]]
    close $file
} -body {
    outcome [enclosure LAYOUT=$path COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: layout */truncated.gds is not*}}

test enclosure-5.4 {an empty file fails} -setup {
    set path [file join $work zero.gds]
    close [open $path w]
} -body {
    outcome [enclosure LAYOUT=$path COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: layout */zero.gds is an empty file}}

test enclosure-5.5 {a garbled Magic cell fails} -setup {
    file mkdir [file join $work garbled]
    set path [file join $work garbled readout_column.mag]
    set file [open $path w]
    puts $file "magic\nrect 1 2"
    close $file
} -body {
    outcome [enclosure LAYOUT=$path COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: *found 0 readout_cell instances*}}

test enclosure-5.6 {a top cell that is not in the layout fails} -body {
    outcome [enclosure LAYOUT=[layout clean] TOP=readout_columns COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: cell readout_columns is not in *}}

test enclosure-5.7 {no LAYOUT fails} -body {
    outcome [enclosure COUNT=64]
} -result {1 {ENCLOSURE FAIL: LAYOUT is not set}}

test enclosure-5.8 {a COUNT that is not a number fails} -body {
    outcome [enclosure LAYOUT=[layout clean] COUNT=64x]
} -result {1 {ENCLOSURE FAIL: COUNT must be a positive integer, not '64x'}}

test enclosure-5.9 {a layout format the check does not read fails} -setup {
    set path [file join $work clean.oas]
    file copy -force [layout clean] $path
} -body {
    outcome [enclosure LAYOUT=$path COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: layout */clean.oas is neither GDS nor a Magic cell}}

test enclosure-5.10 {Magic cells of another kit fail} -setup {
    set folder [file join $work nokit]
    file delete -force $folder
    file copy [file dirname [layout clean mag]] $folder
    set path [file join $folder readout_column.mag]
    set file [open $path]
    set text [read $file]
    close $file
    set file [open $path w]
    puts -nonewline $file [string map {"tech sky130A" "tech nokit"} $text]
    close $file
} -body {
    outcome [enclosure LAYOUT=$path COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: *found 0 readout_cell instances*}}

test enclosure-5.11 {Magic cells without the readout_cell file fail} -setup {
    set folder [file join $work missing_cell]
    file delete -force $folder
    file copy [file dirname [layout clean mag]] $folder
    file delete [file join $folder readout_cell.mag]
} -body {
    outcome [enclosure LAYOUT=[file join $folder readout_column.mag] COUNT=64]
} -match glob -result {1 {ENCLOSURE FAIL: Magic could not write cell readout_column of */missing_cell/readout_column.mag as GDS}}

test enclosure-5.12 {a check without its technology file fails} -setup {
    set folder [file join $work no_technology]
    file delete -force $folder
    file mkdir $folder
    file copy $check $folder
} -body {
    set output [file join $work no_technology.out]
    catch {exec env LAYOUT=[layout single] COUNT=1 {*}$magic [file join $folder enclosure.tcl] \
        < /dev/null > $output 2>@1}
    set file [open $output]
    set last [lindex [split [string trimright [read $file] \n] \n] end]
    close $file
    set last
} -match glob -result {ENCLOSURE FAIL: technology file */no_technology/enclosure.tech cannot be read}

# COUNT
test enclosure-6.1 {63 cells against COUNT=64 fail} -body {
    outcome [enclosure LAYOUT=[layout short] COUNT=64]
} -result {1 {ENCLOSURE FAIL: found 63 readout_cell instances below readout_column, expected 64}}

test enclosure-6.2 {64 cells against COUNT=63 fail} -body {
    outcome [enclosure LAYOUT=[layout clean] COUNT=63]
} -result {1 {ENCLOSURE FAIL: found 64 readout_cell instances below readout_column, expected 63}}

test enclosure-6.3 {64 cells against COUNT=65 fail} -body {
    outcome [enclosure LAYOUT=[layout clean] COUNT=65]
} -result {1 {ENCLOSURE FAIL: found 64 readout_cell instances below readout_column, expected 65}}

test enclosure-6.4 {a cell name that is not placed gives zero and fails} -body {
    outcome [enclosure LAYOUT=[layout clean] CELL=readout_cel COUNT=64]
} -result {1 {ENCLOSURE FAIL: found 0 readout_cel instances below readout_column, expected 64}}

# SECOND METHOD
# KLayout reads the same GDS and must agree on the count and the verdict.
foreach {number case} {1 clean 2 gap 3 short} {
    test enclosure-7.$number "KLayout agrees on the $case layout" -body {
        set path [layout $case]
        set magic_result [enclosure LAYOUT=$path COUNT=64]
        set klayout_result [klayout $path 64]
        list [dict get $magic_result code] [dict get $klayout_result code] \
            [instances [dict get $magic_result text]] [instances [dict get $klayout_result text]]
    } -result [dict get {
        clean {0 0 64 64}
        gap {1 1 64 64}
        short {1 1 63 63}
    } $case]
}

test enclosure-7.4 {KLayout fails on a missing file} -body {
    dict get [klayout [file join $work missing.gds] 64] code
} -result 1

# THE BUILT CELL
# Copies of build/gds/readout_cell.gds, changed by real.tcl, or by stream.py
# where Magic's kit cannot draw the change. Single cells sit at (5, 10) in
# the top cell. The inner n-tap strip runs at y = 11.7 to 12.1 um of the
# cell, so cuts above it leave the lower half closed.
set stream_cases {implant_north skewed skewed_north skewed_uneven magnified
    magnified_north magnified_odd magnified_absolute turned triangle}
set real_cases {
    clean           1 pass {}
    array           8 pass {}
    strip_cut       1 pass {}
    edge_touch      1 pass {}
    deep            1 pass {}
    north           1 fail {15 29 15.2 30}
    south           1 fail {15 10 15.2 11}
    east_high       1 fail {29 26 30 26.2}
    east_low        1 fail {29 17 30 17.2}
    west_high       1 fail {5 26 6 26.2}
    west_low        1 fail {5 17 6 17.2}
    north_east      1 fail {28.8 28.8 30 30}
    north_west      1 fail {5 28.8 6.2 30}
    south_east      1 fail {28.8 10 30 11.2}
    south_west      1 fail {5 10 6.2 11.2}
    tap_north       1 fail {5.84 29 29.16 30}
    corner_touch    1 fail {15 29.4 15 29.4}
    device_out      1 fail {}
    array_north     8 fail {10 19 10.2 20}
    outside_ring    1 fail {15 10 15.2 11}
    deep_south      1 fail {}
    ndiff_west      1 fail {5 25 5.2 25.5}
    implant_north   1 fail {15 29 15.2 30}
    skewed          4 pass {}
    skewed_north    4 fail {15 29 15.2 30}
    magnified       1 pass {}
    magnified_north 1 fail {25 48 25.4 50}
}
set real_drawn 0

proc real {case} {
    if {!$::real_drawn} {
        set ::real_drawn 1
        set source [file join $::root build gds readout_cell.gds]
        if {![file exists $source]} {
            error "$source is not built"
        }
        set names {}
        foreach {name count verdict box} $::real_cases {
            if {$name ni $::stream_cases} {
                lappend names $name
            }
        }
        set out [file join $::work real]
        set cases [file join $::root tests cases enclosure]
        file mkdir $out
        in_folder $::work {
            exec env SOURCE=$source CASES=$names OUT=$out \
                {*}$::magic [file join $cases real.tcl] < /dev/null > real.out 2>@1
            exec env SOURCE=$source CASES=$::stream_cases OUT=$out \
                $::env(PYTHON_EXE) [file join $cases stream.py] > stream.out 2>@1
        }
    }
    set path [file join $::work real $case.gds]
    if {![file exists $path]} {
        error "real.tcl wrote no $path"
    }
    return $path
}

set number 0
foreach {case count verdict box} $real_cases {
    set code [expr {$verdict eq "fail"}]
    test enclosure-8.[incr number] "both methods $verdict the built cell: $case" -body {
        set path [real $case]
        list [dict get [enclosure LAYOUT=$path COUNT=$count] code] \
            [dict get [klayout $path $count] code]
    } -result [list $code $code]

    if {[llength $box]} {
        test enclosure-8.[incr number] "the gap of $case is placed at the cut" -body {
            set result [enclosure LAYOUT=[real $case] COUNT=$count]
            gap_near [dict get $result last] {*}$box
        } -result 1
    }
}

test enclosure-9.1 {all eight rings of the cut array are named open} -body {
    outcome [enclosure LAYOUT=[real array_north] COUNT=8]
} -match glob -result {1 {ENCLOSURE FAIL: 8 of 8 readout_cell rings not closed, first readout_cell_0\[0\]\[0\] gap at *}}

test enclosure-9.2 {KLayout names all eight rings of the cut array open} -body {
    dict get [klayout [real array_north] 8] last
} -result {KLAYOUT FAIL: 8 of 8 readout_cell rings not closed}

foreach {number count} {3 7 4 9} {
    test enclosure-9.$number "KLayout fails the array of eight against COUNT=$count" -body {
        dict get [klayout [real array] $count] last
    } -result "KLAYOUT FAIL: found 8 readout_cell instances below readout_column, expected $count"
}

test enclosure-9.5 {KLayout fails a file of text named .gds} -body {
    set path [file join $work garbled_klayout.gds]
    set file [open $path w]
    puts $file "not a layout"
    close $file
    outcome [klayout $path 1]
} -match glob -result {1 {KLAYOUT FAIL: cannot read *garbled_klayout.gds*}}

test enclosure-9.6 {KLayout fails a GDS file cut short} -body {
    set file [open [real clean] rb]
    set data [read $file]
    close $file
    set path [file join $work truncated_klayout.gds]
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 [expr {[string length $data] / 2}]]
    close $file
    outcome [klayout $path 1]
} -match glob -result {1 {KLAYOUT FAIL: cannot read *truncated_klayout.gds*}}

test enclosure-9.7 {KLayout fails an empty file} -body {
    set path [file join $work zero_klayout.gds]
    close [open $path w]
    outcome [klayout $path 1]
} -match glob -result {1 {KLAYOUT FAIL: cannot read *zero_klayout.gds*}}

test enclosure-9.8 {a closed ring around no device fails in both methods} -body {
    list [outcome [enclosure LAYOUT=[layout bare] COUNT=1]] [outcome [klayout [layout bare] 1]]
} -match glob -result {{1 {ENCLOSURE FAIL: 1 of 1 readout_cell rings undecided, first readout_cell_0, no device inside the outline}} {1 {KLAYOUT FAIL: no device inside the outline *}}}

# PLACEMENTS
# Outlines of open rings as each method prints them, in um
proc open_outlines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^open: \S+ outline (\S+) (\S+) (\S+) (\S+) } $line - x0 y0 x1 y1]
                || [regexp {^open: outline \(([^,]+),([^;]+);([^,]+),([^)]+)\)$} $line - x0 y0 x1 y1]} {
            lappend result [lmap value [list $x0 $y0 $x1 $y1] {format %g $value}]
        }
    }
    lsort $result
}

test enclosure-10.1 {both methods place the cells of a skewed array} -body {
    set path [real skewed_north]
    list [open_outlines [dict get [enclosure LAYOUT=$path COUNT=4] text]] \
        [open_outlines [dict get [klayout $path 4] text]]
} -result [lrepeat 2 {{35 15 60 35} {35 40 60 60} {5 10 30 30} {5 35 30 55}}]

test enclosure-10.2 {both methods place a cell magnified 2x} -body {
    set path [real magnified_north]
    list [open_outlines [dict get [enclosure LAYOUT=$path COUNT=1] text]] \
        [open_outlines [dict get [klayout $path 1] text]]
} -result {{{5 10 55 50}} {{5 10 55 50}}}

foreach {number case message} {
    3 magnified_odd {a reference to readout_cell has magnification 1.5, which Magic rounds}
    4 turned {a reference to readout_cell is turned by 45.0 degrees, which Magic rounds}
    5 magnified_absolute {a reference to readout_cell has an absolute magnification or angle, which Magic ignores}
    6 skewed_uneven {an array of readout_cell has a lattice that does not divide into 2 x 2}
    7 triangle {*/readout_cell.mag has non-Manhattan diff, which the check does not read}
} {
    test enclosure-10.$number "a placement Magic would misread fails: $case" -body {
        outcome [enclosure LAYOUT=[real $case] COUNT=[expr {$case eq "skewed_uneven" ? 4 : 1}]]
    } -match glob -result [list 1 "ENCLOSURE FAIL: $message"]
}

# OPEN RINGS
# The sign-off faults look for this phrase, which a wrong count must not print.
test enclosure-11.1 {both methods name open rings in the same words} -body {
    set path [real north]
    list [string match "*readout_cell rings not closed*" [dict get [enclosure LAYOUT=$path COUNT=1] last]] \
        [string match "*readout_cell rings not closed*" [dict get [klayout $path 1] last]]
} -result {1 1}

test enclosure-11.2 {neither method names open rings on a wrong count} -body {
    set path [real clean]
    set magic_result [enclosure LAYOUT=$path COUNT=2]
    set klayout_result [klayout $path 2]
    list [dict get $magic_result code] [dict get $klayout_result code] \
        [string match "*rings not closed*" [dict get $magic_result text]] \
        [string match "*rings not closed*" [dict get $klayout_result text]]
} -result {1 1 0 0}

cleanupTests
