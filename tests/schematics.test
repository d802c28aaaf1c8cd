package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases schematics]
set work [file join $root build tests schematics run]
namespace eval kaklet {}
source [file join $root layout kaklet netlist.tcl]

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

test schematics-1.5 {xschem/row_decoder.sch and .sym are what the script draws} -body {
    draw row_decoder --output [file join $work row_decoder.sch] --symbol [file join $work row_decoder.sym]
    list [compare [file join $work row_decoder.sch] [file join $root xschem row_decoder.sch]] \
        [compare [file join $work row_decoder.sym] [file join $root xschem row_decoder.sym]]
} -result {same same}

test schematics-1.7 {xschem/hitor_keeper.sch and .sym are what the script draws} -body {
    draw hitor_keeper --output [file join $work hitor_keeper.sch] --symbol [file join $work hitor_keeper.sym]
    list [compare [file join $work hitor_keeper.sch] [file join $root xschem hitor_keeper.sch]] \
        [compare [file join $work hitor_keeper.sym] [file join $root xschem hitor_keeper.sym]]
} -result {same same}

test schematics-1.8 {the keeper cell netlists in its port order with the keeper and precharge of the size table} -body {
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1" \
        -o $work -N hitor_keeper.spice [file join $root xschem hitor_keeper.sch] 2>@1
    set devices [kaklet::read_devices [file join $work hitor_keeper.spice] hitor_keeper]
    set table [interp create]
    $table eval [list source [file join $root sizing sizes.tcl]]
    set result [list [lindex [subckt [file join $work hitor_keeper.spice] hitor_keeper] 0]]
    foreach {name entry} {XMkeeper keeper XMprecharge_1 precharge XMprecharge_2 precharge} {
        set size [$table eval [list set ::sizes::$entry]]
        lappend result [expr {[dict get $devices $name w] == [dict get $size w]
            && [dict get $devices $name l] == [dict get $size l]}]
    }
    interp delete $table
    set result
} -result {{.subckt hitor_keeper hitor reset sense vdd vss} 1 1 1}
test schematics-1.9 {xschem/column_mux.sch and .sym are what the script draws} -body {
    draw column_mux --output [file join $work column_mux.sch] --symbol [file join $work column_mux.sym]
    list [compare [file join $work column_mux.sch] [file join $root xschem column_mux.sch]] \
        [compare [file join $work column_mux.sym] [file join $root xschem column_mux.sym]]
} -result {same same}

test schematics-1.10 {the mux netlists in its port order} -body {
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1" \
        -o $work -N column_mux.spice [file join $root xschem column_mux.sch] 2>@1
    lindex [subckt [file join $work column_mux.spice] column_mux] 0
} -result {.subckt column_mux data_b_0 data_b_1 data_b_2 data_b_3 col_sel_0 col_sel_1 data_hit vdd vss}

# COLUMN

test schematics-4.1 {xschem/readout_column.sch and .sym are what the script draws} -body {
    draw readout_column --output [file join $work readout_column.sch] --symbol [file join $work readout_column.sym]
    list [compare [file join $work readout_column.sch] [file join $root xschem readout_column.sch]] \
        [compare [file join $work readout_column.sym] [file join $root xschem readout_column.sym]]
} -result {same same}

# Cards of the column with the given first words, in netlist order.
proc column_cards {path names} {
    lmap card [subckt $path readout_column] {
        if {[lindex $card 0] ni $names} continue
        set card
    }
}

exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1" \
    -o $work -N readout_column.spice [file join $root xschem readout_column.sch] 2>@1
set column_netlist [file join $work readout_column.spice]

test schematics-4.2 {the column puts row r, column c on spad[4 r + c] and its row and column lines} -body {
    join [column_cards $column_netlist {x0 x5 x63}] \n
} -result [join {
    {x0 spad[0] vbias_dead_0 vref_dead_0 reset row_sel_0 row_sel_b_0 hitor_0 data_b_0 vdd vss readout_cell}
    {x5 spad[5] vbias_dead_1 vref_dead_1 reset row_sel_1 row_sel_b_1 hitor_1 data_b_1 vdd vss readout_cell}
    {x63 spad[63] vbias_dead_3 vref_dead_3 reset row_sel_15 row_sel_b_15 hitor_3 data_b_3 vdd vss readout_cell}
} \n]

test schematics-4.3 {the column has 64 cells, a keeper and a bias per pixel column, the decoder, the mux, the mirror and the divider} -body {
    set counts {}
    foreach card [subckt $column_netlist readout_column] {
        dict incr counts [lindex $card end]
    }
    lmap cell {readout_cell hitor_keeper bias_column row_decoder column_mux bias_mirror vref_divider} { dict get $counts $cell }
} -result {64 4 4 1 1 1 1}

test schematics-4.4 {the column's ports follow the block table, buses from the high bit} -body {
    set ports [lrange [lindex [subckt $column_netlist readout_column] 0] 2 end]
    list [llength $ports] [join [lrange $ports 0 1]] [join [lrange $ports 63 end]]
} -result {76 {spad[63] spad[62]} {spad[0] row_addr[3] row_addr[2] row_addr[1] row_addr[0] col_sel[1] col_sel[0] reset ibias_dead hit_or data_hit vdd vss}}

test schematics-4.5 {the column's keepers and mux sit on the column lines} -body {
    join [column_cards $column_netlist {xkeeper0 xkeeper3 xmux}] \n
} -result [join {
    {xkeeper0 hitor_0 reset sense_0 vdd vss hitor_keeper}
    {xkeeper3 hitor_3 reset sense_3 vdd vss hitor_keeper}
    {xmux data_b_0 data_b_1 data_b_2 data_b_3 col_sel[0] col_sel[1] data_hit vdd vss column_mux}
} \n]

test schematics-4.6 {the wire estimate is 60 fF on data_b and Hit-OR, 30 fF on each row line} -body {
    set values {}
    foreach card [subckt $column_netlist readout_column] {
        if {[string match Cwire_* [lindex $card 0]]} {
            dict lappend values [lindex $card 3] [lindex $card 1]
        }
    }
    lmap value [lsort [dict keys $values]] { list $value [llength [dict get $values $value]] }
} -result {{30f 32} {60f 8}}

test schematics-4.7 {each pixel column takes its bias from its own bias_column, all on the one divider and mirror} -body {
    join [column_cards $column_netlist {xbias xdivider xcolumn_bias0 xcolumn_bias3}] \n
} -result [join {
    {xbias ibias_dead vbias_mirror vref_mirror vdd vss bias_mirror}
    {xdivider vref_tap vdd vss vref_divider}
    {xcolumn_bias0 ibias_dead vref_tap vbias_dead_0 vref_dead_0 vdd vss bias_column}
    {xcolumn_bias3 ibias_dead vref_tap vbias_dead_3 vref_dead_3 vdd vss bias_column}
} \n]


foreach {number cell} {11 bias_column 12 vref_divider} {
    test schematics-1.$number "xschem/$cell.sch and .sym are what the script draws" -body {
        draw $cell --output [file join $work $cell.sch] --symbol [file join $work $cell.sym]
        list [compare [file join $work $cell.sch] [file join $root xschem $cell.sch]] \
            [compare [file join $work $cell.sym] [file join $root xschem $cell.sym]]
    } -result {same same}
}

test schematics-1.13 {the divider netlists to three poly resistors in series, substrate on vss} -body {
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1" \
        -o $work -N vref_divider.spice [file join $root xschem vref_divider.sch] 2>@1
    join [lmap card [subckt [file join $work vref_divider.spice] vref_divider] {
        lrange $card 0 6
    }] \n
} -result [join {
    {.subckt vref_divider vref_tap vdd vss}
    {XRt vref_tap vdd vss sky130_fd_pr__res_xhigh_po W=0.35 L=460}
    {XRm divider_m vref_tap vss sky130_fd_pr__res_xhigh_po W=0.35 L=460}
    {XRb vss divider_m vss sky130_fd_pr__res_xhigh_po W=0.35 L=460}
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

test schematics-2.4 {a garbled bus port is refused} -body {
    draw readout_cell --devices [file join $cases bus_garbled.devices] --output [file join $work bus_garbled.sch]
} -returnCodes error -match glob -result {readout_cell: *bus_garbled.devices:1: a port line is *}

test schematics-2.5 {a poly resistor without its length is refused} -body {
    draw vref_divider --devices [file join $cases resistor_length.devices] --output [file join $work resistor_length.sch]
} -returnCodes error -match glob -result {vref_divider: *resistor_length.devices:6: Rm lacks L}

test schematics-2.6 {a poly resistor with a transistor parameter is refused} -body {
    draw vref_divider --devices [file join $cases resistor_fingers.devices] --output [file join $work resistor_fingers.sch]
} -returnCodes error -match glob -result {vref_divider: *resistor_fingers.devices:5: res_xhigh_po has no pin or parameter nf}

test schematics-2.7 {a device of a kind the drawer has no template for is refused} -body {
    draw vref_divider --devices [file join $cases diode.devices] --output [file join $work diode.sch]
} -returnCodes error -match glob -result {vref_divider: *diode.devices:5: diode is a diode, not a transistor, capacitor or poly resistor}

# SIZE TABLE

set note " with sizes from sizing/sizes.tcl"

# Draws bias_mirror from a case device list as NAME/bias_mirror.sch, which netlists as bias_mirror.
proc draw_sized {name devices table} {
    file mkdir [file join $::work $name]
    set output [file join $::work $name bias_mirror.sch]
    draw bias_mirror --devices [file join $::cases $devices.devices] --sizes $table --output $output
    return $output
}

# properties of the device NAME on a drawn sheet, as a dict
proc drawn_device {path name} {
    if {![regexp "\\{name=$name\n(\[^\}\]*)\\}" [read_file $path] - body]} {
        error "no device $name on $path"
    }
    set properties {}
    foreach line [split $body \n] {
        if {[regexp {^(\w+)=(\S+)$} $line - key value]} {
            dict set properties $key $value
        }
    }
    return $properties
}

test schematics-3.1 {a device list that names table sizes draws the sheet of the same numbers, noting the table} -body {
    set drawn [draw_sized sized sized [file join $cases sizes.tcl]]
    set text [read_file $drawn]
    set count [llength [regexp -all -inline $note $text]]
    set stripped [file join $work sized_stripped.sch]
    set channel [open $stripped w]
    puts -nonewline $channel [string map [list $note ""] $text]
    close $channel
    list $count [compare $stripped [file join $root xschem bias_mirror.sch]]
} -result {1 same}

test schematics-3.2 {a new table value reaches the sheet and its netlist} -body {
    set table [file join $work sizes_resized.tcl]
    set channel [open $table w]
    puts -nonewline $channel [string map {"pair {w 8 l 8}" "pair {w 6 l 7.5}"} [read_file [file join $cases sizes.tcl]]]
    close $channel
    set drawn [draw_sized resized sized $table]
    set netlist [file dirname $drawn]
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1" \
        -o $netlist -N bias_mirror.spice $drawn 2>@1
    set devices [kaklet::read_devices [file join $netlist bias_mirror.spice] bias_mirror]
    lmap name {XMpd XMpm XMnr} {
        list $name [dict get $devices $name w] [dict get $devices $name l]
    }
} -result {{XMpd 6 7.5} {XMpm 6 7.5} {XMnr 2 6}}

test schematics-3.3 {the committed size table is read as Tcl reads it} -body {
    set drawn [draw_sized table table [file join $root sizing sizes.tcl]]
    set expected [interp create]
    $expected eval [list source [file join $root sizing sizes.tcl]]
    set result [list \
        [expr {[dict get [drawn_device $drawn Mvt] W] eq [$expected eval {dict get $::sizes::keeper w}]}] \
        [expr {[dict get [drawn_device $drawn Mvt] L] eq [$expected eval {dict get $::sizes::keeper l}]}] \
        [expr {[dict get [drawn_device $drawn Mpd] W] eq [$expected eval {dict get $::sizes::decoder row_nand wn}]}] \
        [expr {[dict get [drawn_device $drawn Mpd] L] eq [$expected eval {dict get $::sizes::decoder row_nand wp}]}]]
    interp delete $expected
    set result
} -result {1 1 1 1}

test schematics-3.4 {a size that the table lacks is refused} -body {
    draw_sized missing_key missing_key [file join $cases sizes.tcl]
} -returnCodes error -match glob -result {bias_mirror: *missing_key.devices:8: W={mirror.pair.width}: *sizes.tcl: mirror.pair has no key width}

test schematics-3.5 {a missing size table is refused} -body {
    draw_sized no_table sized [file join $work nowhere.tcl]
} -returnCodes error -match glob -result {bias_mirror: *sized.devices:7: W={mirror.pair.w}: *nowhere.tcl: size table not found}

foreach {number table message} {
    6 brace {*sizes_brace.tcl: cannot be read: missing close-brace}
    7 command {*sizes_command.tcl: cannot be read: invalid command name "nokit_sizes"}
    8 odd {*sizes_odd.tcl: mirror.pair is not a dictionary}
    9 value {*sizes_value.tcl: mirror.pair.w is '8x', not a number}
    10 twice {*sizes_twice.tcl: mirror gives a key twice}
} {
    test schematics-3.$number "a garbled size table is refused: $table" -body {
        draw_sized garbled_$table sized [file join $cases sizes_$table.tcl]
    } -returnCodes error -match glob -result "bias_mirror: *sized.devices:7: W=\\{mirror.pair.w\\}: $message"
}

cleanupTests
