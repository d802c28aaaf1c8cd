package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases schematics]
set work [file join $root build tests schematics run]

file delete -force $work
file mkdir $work

# HELPERS

proc read_file {path} {
    if {[catch {open $path} channel]} {
        error "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc draw {cell args} {
    global root
    if {[catch {exec python3 [file join $root xschem draw $cell.py] {*}$args 2>@1} message]} {
        return -code error [string trim [regsub {child process exited abnormally$} $message ""]]
    }
    return drawn
}

# First line where a drawn file and the committed one part.
proc compare {drawn committed} {
    set ours [split [read_file $drawn] \n]
    set theirs [split [read_file $committed] \n]
    set count [expr {max([llength $ours], [llength $theirs])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $ours $index] ne [lindex $theirs $index]} {
            error "line [expr {$index + 1}] differs from $committed: [lindex $ours $index]"
        }
    }
    return same
}

# Cards of one subcircuit with continuation lines joined.
proc subckt {path name} {
    set cards {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[string index $line 0] eq "+"} {
            if {$inside} {
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list .subckt $name]} {
            set inside 1
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        }
        if {$inside && [llength $words] && [string index $line 0] ne "*"} {
            lappend cards $line
        }
    }
    return [lmap card $cards { join [regexp -all -inline {\S+} $card] }]
}

# COMMITTED SHEETS

foreach {number cell} {1 readout_cell 2 bias_mirror} {
    test schematics-1.$number "xschem/$cell.sch is what the script draws" -body {
        draw $cell --output [file join $work $cell.sch]
        compare [file join $work $cell.sch] [file join $root xschem $cell.sch]
    } -result same
}

test schematics-1.3 {xschem/readout_tile.sch and .sym are what the script draws} -body {
    draw readout_tile --output [file join $work readout_tile.sch] --symbol [file join $work readout_tile.sym]
    list [compare [file join $work readout_tile.sch] [file join $root xschem readout_tile.sch]] \
        [compare [file join $work readout_tile.sym] [file join $root xschem readout_tile.sym]]
} -result {same same}

test schematics-1.4 {the tile netlists to four cells, 2 r + c, in its port order} -body {
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1" \
        -o $work -N readout_tile.spice [file join $root xschem readout_tile.sch] 2>@1
    join [subckt [file join $work readout_tile.spice] readout_tile] \n
} -result [join {
    {.subckt readout_tile spad_0 spad_1 spad_2 spad_3 vbias_dead vref_dead reset row_sel_0 row_sel_b_0 row_sel_1 row_sel_b_1 hitor_0 data_b_0 hitor_1 data_b_1 vdd vss}
    {x0 spad_0 vbias_dead vref_dead reset row_sel_0 row_sel_b_0 hitor_0 data_b_0 vdd vss readout_cell}
    {x1 spad_1 vbias_dead vref_dead reset row_sel_0 row_sel_b_0 hitor_1 data_b_1 vdd vss readout_cell}
    {x2 spad_2 vbias_dead vref_dead reset row_sel_1 row_sel_b_1 hitor_0 data_b_0 vdd vss readout_cell}
    {x3 spad_3 vbias_dead vref_dead reset row_sel_1 row_sel_b_1 hitor_1 data_b_1 vdd vss readout_cell}
} \n]

# BAD DEVICE LISTS

test schematics-2.1 {a garbled device list is refused} -body {
    draw readout_cell --devices [file join $cases garbled.devices] --output [file join $work garbled.sch]
} -returnCodes error -match glob -result {readout_cell: *garbled.devices:2: 'W0.42' is not KEY=VALUE}

test schematics-2.2 {a missing device list is refused} -body {
    draw readout_cell --devices [file join $work nowhere.devices] --output [file join $work nowhere.sch]
} -returnCodes error -match glob -result {readout_cell: *nowhere.devices: device list not found}

test schematics-2.3 {a device list that the drawing contradicts is refused} -body {
    set copy [file join $work copy]
    file mkdir [file join $copy xschem draw]
    file copy -force [file join $root xschem draw readout_cell.devices] [file join $copy xschem draw]
    exec patch -s -d $copy -p1 -i [file join $cases comparator_drain.patch]
    draw readout_cell --devices [file join $copy xschem draw readout_cell.devices] \
        --output [file join $work contradicted.sch]
} -returnCodes error -result {readout_cell: Mcn.D is drawn on det_b, the device list has det}

cleanupTests
