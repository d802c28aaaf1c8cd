package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases edges]
set declared [file join $root layout readout_cell.edges]
set netlist [file join $root build netlist readout_cell.spice]
set work [file join $root build tests edges]
set magic [list magic -dnull -noconsole \
    -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
lappend auto_path [file join $root layout kaklet]
package require kaklet

file delete -force $work
file mkdir $work

# HELPERS

proc read_case {name} {
    kaklet::read_edges [file join $::cases $name.edges]
}

# error of reading a case, with the folder taken off
proc case_error {name} {
    if {![catch {read_case $name} message]} {
        return "read without error"
    }
    return [string map [list $::cases/ ""] $message]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# write the readout_cell edges to PATH with every OLD line replaced by NEW
proc edited_edges {path replacements} {
    set text [read_file $::declared]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "no line \"$old\" in the edges file"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Builds readout_cell in a copy of the layout folder with edited edges;
# returns the exit status and the build's error line.
proc build_copy {name replacements} {
    set tree [file join $::work $name]
    file delete -force $tree
    file mkdir [file join $tree build netlist]
    file copy [file join $::root layout] [file join $tree layout]
    file copy $::netlist [file join $tree build netlist]
    edited_edges [file join $tree layout readout_cell.edges] $replacements
    set log [file join $tree build.log]
    set status [catch {exec env CELL=readout_cell {*}$::magic [file join $tree layout build.tcl] \
        < /dev/null >& $log}]
    set last {}
    foreach line [split [read_file $log] \n] {
        if {[string match "build: *" $line]} {
            set last $line
            break
        }
    }
    return [list $status $last]
}

# GOOD FILES

test edges-1.1 {a file with every kind of record is read into outline, tracks and bands} -body {
    set edges [read_case good]
    list [dict get $edges outline] {*}[lmap kind {vertical horizontal band pin} {
        lmap track [dict get $edges $kind] {dict values $track}
    }]
} -result {{10.0 8.0} {{vss m2 8.0 8.32} {vdd m2 8.46 8.78} {hitor m2 9.68 10.0} {vdd m1 9.0 9.3}} {{sel m3 2.0 2.4} {sel_b m3 2.7 3.1}} {{vdd nwell 0.0 0.84} {vdd m1 0.275 0.565}} {{spad m2 {1.0 3.0 1.32 4.24}} {anode m2 {7.54 5.0 7.86 6.0}}}}

test edges-1.2 {the readout_cell edges declare its outline, seven column tracks, two row tracks, the ring and the SPAD pad} -body {
    set edges [kaklet::read_edges $declared]
    list [dict get $edges outline] \
        [lmap track [dict get $edges vertical] {dict get $track net}] \
        [lmap track [dict get $edges horizontal] {dict get $track net}] \
        [lmap band [dict get $edges band] {dict get $band layer}] \
        [lmap pin [dict get $edges pin] {dict get $pin net}]
} -result {{25.0 20.0} {vref_dead vbias_dead reset data_b hitor vdd vss} {row_sel_b row_sel} {nwell m1} spad}

test edges-1.3 {edge_track gives the one track of a net} -body {
    set edges [read_case good]
    list [kaklet::edge_track $edges vertical vss] [kaklet::edge_track $edges horizontal sel_b]
} -result {{8.0 8.32} {2.7 3.1}}

# BAD FILES

test edges-2.1 {a missing file fails} -body {
    case_error none
} -match glob -result {cannot read edges file *none.edges: *}

test edges-2.2 {an empty file fails for want of an outline} -body {
    case_error empty
} -result {empty.edges: no outline}

test edges-2.3 {a garbled number fails} -body {
    case_error garbled
} -result {garbled.edges line 2: 8.3x is not a number}

test edges-2.4 {an unknown keyword fails} -body {
    case_error keyword
} -result {keyword.edges line 2: unknown keyword column}

test edges-2.5 {a record one field short fails} -body {
    case_error fields
} -result {fields.edges line 2: vertical takes NET LAYER LOW HIGH, found 3 fields}

test edges-2.6 {a file without an outline fails} -body {
    case_error no_outline
} -result {no_outline.edges: no outline}

test edges-2.7 {a file with two outlines fails} -body {
    case_error two_outlines
} -result {two_outlines.edges: more than one outline, on lines 1, 3}

test edges-2.8 {a layer without rules fails} -body {
    case_error layer
} -result {layer.edges line 2: layer poly is not one of nwell, li, m1, m2, m3, m4}

test edges-2.9 {a net name that is not an identifier fails} -body {
    case_error net
} -result {net.edges line 2: 2vss is not a net name}

# NUMBERS

test edges-2.10 {a value 0.1 nm off the 5 nm grid fails} -body {
    case_error off_grid
} -result {off_grid.edges line 2: 8.0001 is off the 0.005 um manufacturing grid}

test edges-2.11 {values on the grid are read exactly, whatever their form} -body {
    set edges [read_case on_grid]
    list [dict get $edges outline] {*}[lmap kind {vertical horizontal band} {
        lmap track [dict get $edges $kind] {dict values $track}
    }]
} -result {{25.0 20.0} {{hitor m2 22.115 22.435}} {{sel m3 2.805 3.205}} {{vdd m1 0.275 0.565}}}

test edges-2.12 {an outline of Inf fails} -body {
    case_error inf
} -result {inf.edges line 1: Inf is not a number}

test edges-2.13 {a track edge of NaN fails} -body {
    case_error nan
} -result {nan.edges line 2: NaN is not a number}

test edges-2.14 {a value too large for a double fails} -body {
    case_error huge
} -result {huge.edges line 1: 1e309 is not a finite number}

test edges-2.15 {a value too small for a double fails as off the grid, not as zero} -body {
    case_error tiny
} -result {tiny.edges line 2: 1e-400 is off the 0.005 um manufacturing grid}

test edges-2.16 {a hexadecimal value fails} -body {
    case_error hex
} -result {hex.edges line 2: 0x8 is not a number}

# TRACKS

test edges-3.1 {a track 5 nm past the right edge fails} -body {
    case_error outside_right
} -result {outside_right.edges line 2: vertical hitor from 9.685 to 10.005 lies outside the 10.0 x 8.0 outline}

test edges-3.2 {a track 5 nm below the bottom edge fails} -body {
    case_error outside_bottom
} -result {outside_bottom.edges line 2: horizontal sel from -0.005 to 0.395 lies outside the 10.0 x 8.0 outline}

test edges-3.3 {a track whose edges are given high first fails} -body {
    case_error reversed
} -result {reversed.edges line 2: vertical vss low edge 8.32 is not below high edge 8.0}

test edges-3.4 {a track of no width fails} -body {
    case_error equal
} -result {equal.edges line 2: vertical vss low edge 8.0 is not below high edge 8.0}

test edges-3.5 {a track 5 nm narrower than its layer's minimum fails} -body {
    case_error narrow
} -result {narrow.edges line 2: vertical vss is 0.135 wide, below the m2 minimum 0.14}

test edges-3.6 {overlapping tracks on one layer fail} -body {
    case_error overlap
} -result {overlap.edges lines 2 and 3: m2 vertical vss and vdd overlap}

test edges-3.7 {tracks 5 nm closer than the m2 space fail, the left one listed first} -body {
    case_error close_ab
} -result {close_ab.edges lines 2 and 3: m2 vertical vss and vdd are 0.135 apart, below the m2 space 0.14}

test edges-3.8 {tracks 5 nm closer than the m2 space fail, the right one listed first} -body {
    case_error close_ba
} -result {close_ba.edges lines 2 and 3: m2 vertical vdd and vss are 0.135 apart, below the m2 space 0.14}

test edges-3.9 {m3 tracks are held to the m3 space} -body {
    case_error close_m3
} -result {close_m3.edges lines 2 and 3: m3 horizontal sel and sel_b are 0.295 apart, below the m3 space 0.3}

test edges-3.10 {a track crossing a band of another net on its layer fails} -body {
    case_error cross
} -result {cross.edges lines 2 and 3: m1 band vdd crosses vertical vss}

# BANDS

test edges-4.1 {a band reaching 5 nm past the middle of the outline fails} -body {
    case_error band_wide
} -result {band_wide.edges line 2: band vdd from 3.165 to 4.005 does not fit inside the 10.0 x 8.0 outline}

test edges-4.2 {a band starting outside the outline fails} -body {
    case_error band_negative
} -result {band_negative.edges line 2: band vdd from -0.005 to 0.84 does not fit inside the 10.0 x 8.0 outline}

test edges-4.3 {two bands on one layer 5 nm closer than its space fail} -body {
    case_error band_close
} -result {band_close.edges lines 2 and 3: m1 band vdd and vss are 0.135 apart, below the m1 space 0.14}

# PINS

test edges-4.4 {a pin 5 nm closer than the m2 space to another net's track fails} -body {
    case_error pin_close
} -result {pin_close.edges lines 3 and 2: m2 pin anode is within 0.14 of vertical vss}

test edges-4.5 {a pin 5 nm past the right edge fails} -body {
    case_error pin_outside
} -result {pin_outside.edges line 2: pin spad box 9.7 7.7 10.005 8.0 lies outside the 10.0 x 8.0 outline}

test edges-4.6 {a pin one field short fails} -body {
    case_error pin_fields
} -result {pin_fields.edges line 2: pin takes NET LAYER X0 Y0 X1 Y1, found 5 fields}

test edges-4.7 {two pins of different nets closer than the space fail} -body {
    case_error pin_pins
} -result {pin_pins.edges lines 2 and 3: m2 pins spad and anode are within 0.14}

# EDGE TRACK AND PIN

test edges-5.1 {edge_track fails for a net without a track} -body {
    kaklet::edge_track [read_case good] horizontal hitor
} -returnCodes error -result {no horizontal track of hitor in the edges}

test edges-5.2 {edge_track fails for a net with two tracks} -body {
    kaklet::edge_track [read_case good] vertical vdd
} -returnCodes error -result {vdd has 2 vertical tracks in the edges}

test edges-5.3 {edge_track fails for a direction other than vertical or horizontal} -body {
    kaklet::edge_track [read_case good] band vdd
} -returnCodes error -result {track direction band is not vertical or horizontal}

test edges-5.4 {edge_pin gives the one pin of a net and fails for a net without one} -body {
    set edges [read_case good]
    list [kaklet::edge_pin $edges spad] [catch {kaklet::edge_pin $edges vss} message] $message
} -result {{1.0 3.0 1.32 4.24} 1 {no pin of vss in the edges}}

# READOUT CELL

set gds [file join $root build gds readout_cell.gds]
set coverage [file join $cases coverage.py]

# records of an edges file as coverage.py reads them, with the space of each layer in use
proc write_records {edges path} {
    set edges [kaklet::read_edges $edges]
    set lines [list "outline [dict get $edges outline]"]
    set layers {}
    foreach kind {vertical horizontal band} {
        foreach record [dict get $edges $kind] {
            dict with record {}
            lappend layers $layer
            lappend lines "$kind $net $layer $low $high"
        }
    }
    foreach pin [dict get $edges pin] {
        dict with pin {}
        lappend layers $layer
        lappend lines "pin $net $layer $box"
    }
    foreach layer [lsort -unique $layers] {
        lappend lines "space $layer [kaklet::rule [lindex [dict get $kaklet::edge_layers $layer] 1]]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc coverage {gds records} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    if {[catch {exec $::env(PYTHON_EXE) $::coverage $gds readout_cell $records} output]} {
        error [string map {"\nchild process exited abnormally" ""} $output]
    }
    return $output
}

# Claims {kind net layer side claim} of coverage.py on the built readout_cell:
# their count, then those that do not hold.
proc measure {edges {gds ""}} {
    if {$gds eq ""} {
        set gds $::gds
    }
    set records [file join $::work [file rootname [file tail $edges]].records]
    write_records $edges $records
    set count 0
    set bad {}
    foreach line [split [coverage $gds $records] \n] {
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) (bbox|cover|wider) (ok|differs)$} $line - kind net layer side claim result]} {
            error "coverage.py gave the unparsed line '$line'"
        }
        incr count
        if {$result eq "differs"} {
            lappend bad [list $kind $net $layer $side $claim]
        }
    }
    list $count $bad
}

# claims matching PATTERN that do not hold for the readout_cell edges with every OLD line replaced by NEW
proc differing {name replacements pattern} {
    set path [file join $::work $name.edges]
    edited_edges $path $replacements
    lsearch -all -inline -glob [lindex [measure $path] 1] $pattern
}

# The m1 band's outer side is left to edges-6.14.
test edges-6.1 {the built readout_cell has the declared outline, covers every declared track, band and pin, and its tracks are no wider at the edges} -body {
    lassign [measure $declared] count bad
    list $count [lsearch -all -inline -not -glob $bad {band * * * wider}]
} -result {41 {}}

test edges-6.2 {the measurement finds a row track declared one track off the built one} -body {
    differing moved {"horizontal row_sel m3 3.325 3.725" "horizontal row_sel m3 3.555 3.955"} {horizontal *}
} -result {{horizontal row_sel m3 - cover} {horizontal row_sel m3 left wider} {horizontal row_sel m3 right wider}}

test edges-6.3 {readout_cell stops when row_sel is declared one track off its landing} -body {
    build_copy row_sel {"horizontal row_sel m3 3.325 3.725" "horizontal row_sel m3 3.555 3.955"}
} -result {1 {build: readout_cell: row_sel lands at y = 3.525 um, its track in the edges file is centred at y = 3.755 um}}

# The rows of the readout cell need 19.525 um of height.
test edges-6.4 {readout_cell stops when its rows do not fit the declared outline} -body {
    build_copy outline {"outline 25 20" "outline 25 19.52"}
} -result {1 {build: readout_cell: the rows need 19.525 um of height, the outline is 19.520 um high}}

test edges-6.5 {readout_cell stops when the SPAD pad is declared elsewhere} -body {
    build_copy spad {"pin spad m2 1.18 6.93 1.5 8.17" "pin spad m2 1.18 7.16 1.5 8.4"}
} -result {1 {build: readout_cell: the spad pad is at 1.180 6.930 1.500 8.170 um, the edges file declares 1.18 7.16 1.5 8.4 um}}

# The cell's other n-well fills the bottom side of a 1.5 um band, so only the
# other three sides show it.
test edges-6.6 {the measurement finds an n-well band declared 1.5 um wide} -body {
    differing nwell_wide {"band vdd nwell 0 0.84" "band vdd nwell 0 1.5"} {band vdd nwell *}
} -result {{band vdd nwell top cover} {band vdd nwell left cover} {band vdd nwell right cover}}

test edges-6.7 {the measurement finds a column track declared 5 nm wider than the built one} -body {
    differing hitor_wide {"vertical hitor m2 22.11 22.43" "vertical hitor m2 22.11 22.435"} {vertical hitor *}
} -result {{vertical hitor m2 - cover}}

test edges-6.8 {the measurement finds a column track declared 5 nm narrower than the built one} -body {
    differing hitor_narrow {"vertical hitor m2 22.11 22.43" "vertical hitor m2 22.115 22.43"} {vertical hitor *}
} -result {{vertical hitor m2 bottom wider} {vertical hitor m2 top wider}}

test edges-6.9 {the measurement finds the m1 band declared 5 nm further out than the built ring} -body {
    differing m1_out {"band vdd m1 0.275 0.565" "band vdd m1 0.27 0.565"} {band vdd m1 * cover}
} -result {{band vdd m1 bottom cover} {band vdd m1 top cover} {band vdd m1 left cover} {band vdd m1 right cover}}

test edges-6.10 {the measurement finds the m1 band declared 5 nm further in than the built ring} -body {
    differing m1_in {"band vdd m1 0.275 0.565" "band vdd m1 0.28 0.565"} {band vdd m1 * wider}
} -result {{band vdd m1 bottom wider} {band vdd m1 top wider} {band vdd m1 left wider} {band vdd m1 right wider}}

test edges-6.11 {the measurement fails on a missing layout} -body {
    measure $declared [file join $work missing.gds]
} -returnCodes error -match glob -result {coverage: cannot read */missing.gds: *}

test edges-6.12 {the measurement fails on a layout that is not GDS} -body {
    measure $declared $declared
} -returnCodes error -match glob -result {coverage: cannot read */readout_cell.edges: *}

test edges-6.13 {the measurement fails on a record it cannot read} -body {
    coverage $gds [file join $cases garbled.records]
} -returnCodes error -match glob -result {coverage: */garbled.records line 2: layer poly has no GDS layer here}

# The vdd rails' m1 ends 0.26 um from the left and right edges, 15 nm
# outside the m1 band. A listed miss, run by `make misses`.
test edges-6.14 {the built readout_cell has no m1 between its outline and the m1 band} -constraints miss -body {
    lsearch -all -inline -glob [lindex [measure $declared] 1] {band * * * wider}
} -result {}

test edges-6.15 {readout_cell stops when the n-well band is declared 1.5 um wide} -body {
    build_copy nwell_wide {"band vdd nwell 0 0.84" "band vdd nwell 0 1.5"}
} -result {1 {build: readout_cell: the ring's m1 lies 0.605 to 0.895 um from the outline on the bottom side, the edges file declares its vdd band at 0.275 to 0.565 um}}

test edges-6.16 {readout_cell stops when the m1 band is declared away from the ring} -body {
    build_copy m1_moved {"band vdd m1 0.275 0.565" "band vdd m1 0.9 1.2"}
} -result {1 {build: readout_cell: the ring's m1 lies 0.275 to 0.565 um from the outline on the bottom side, the edges file declares its vdd band at 0.900 to 1.200 um}}

test edges-6.17 {readout_cell stops when a wider ring matches both bands but not the rails} -body {
    build_copy ring_wide {"band vdd nwell 0 0.84" "band vdd nwell 0 1.5" "band vdd m1 0.275 0.565" "band vdd m1 0.605 0.895"}
} -result {1 {build: readout_cell: the ring's centre line lies 0.750 um from the outline, the rails and the routing start at 0.420 um}}

test edges-6.18 {readout_cell stops when the m1 band is missing} -body {
    build_copy m1_missing {"band vdd m1 0.275 0.565" ""}
} -result {1 {build: readout_cell: the edges file declares no vdd band on m1 for the ring}}

test edges-6.19 {readout_cell stops on a band that the ring does not draw} -body {
    build_copy li_band {"band vdd m1 0.275 0.565" "band vdd m1 0.275 0.565\nband vdd li 0.335 0.505"}
} -result {1 {build: readout_cell: the edges file declares a vdd band on li, the ring draws vdd bands on nwell and m1 only}}

test edges-6.20 {readout_cell stops on a column track 2.5 nm off the grid} -body {
    build_copy hitor_off_grid {"vertical hitor m2 22.11 22.43" "vertical hitor m2 22.1125 22.4325"}
} -match glob -result {1 {build: */layout/readout_cell.edges line 16: 22.1125 is off the 0.005 um manufacturing grid}}

cleanupTests
