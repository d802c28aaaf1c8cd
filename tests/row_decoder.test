package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases row_decoder]
set work [file join $root build tests row_decoder]
set netlist [file join $root build netlist row_decoder.spice]
set lock [file join $root signoff readout_column.limits.toml]

source [file join $root sizing decoder.tcl]
namespace eval kaklet {}
source [file join $root layout kaklet netlist.tcl]

file delete -force $work
file mkdir $work

set ports {}
foreach prefix {row_addr_ row_sel_ row_sel_b_} count {4 16 16} {
    for {set index 0} {$index < $count} {incr index} {
        lappend ports $prefix$index
    }
}
lappend ports vdd vss

# HELPERS

proc read_file {path} {
    if {[catch {open $path} channel]} {
        error "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Device records {model drain gate source bulk w l}, drain and source in
# name order, sorted.
proc signatures {devices} {
    set records {}
    foreach device $devices {
        lassign $device model drain gate source bulk w l
        set ends [lsort [list $drain $source]]
        lappend records [list [string map {sky130_fd_pr__ ""} $model] {*}$ends $gate $bulk \
            [format %.2f $w] [format %.2f $l]]
    }
    return [lsort $records]
}

proc schematic_devices {path} {
    set devices {}
    dict for {name device} [kaklet::read_devices $path row_decoder] {
        if {[dict get $device nf] != 1 || [dict get $device m] != 1} {
            error "$name has nf=[dict get $device nf] m=[dict get $device m]"
        }
        lappend devices [list [dict get $device model] {*}[dict get $device nodes] \
            [dict get $device w] [dict get $device l]]
    }
    return [signatures $devices]
}

# The decoder that sizing/decoder.tcl simulates, from its own transient deck
# without the row loads, its node names mapped onto the schematic's.
proc script_devices {sizes} {
    set point [dict create name tt process tt vdd 1.2 temp 27]
    set loads [dict create row_sel {} row_sel_b {}]
    set rename {
        {^a(\d)_b$} address_b_\\1
        {^a(\d)_t$} address_\\1
        {^a(\d)$} row_addr_\\1
        {^p([ab]\d)_b$} predecode_\\1_b
        {^p([ab]\d)$} predecode_\\1
        {^pn([ab]\d)_m$} stack_\\1
        {^rn(\d+)_m$} stack_row\\1
        {^rsb(\d+)$} row_sel_b_\\1
        {^rs(\d+)$} row_sel_\\1
    }
    lassign [decoder::transient_deck $point models $sizes $loads {25 20}] deck
    set devices {}
    foreach card [split $deck \n] {
        if {![regexp {^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+W=(\S+)\s+L=(\S+)} \
                $card -> drain gate source bulk model w l]} continue
        set nodes {}
        foreach node [list $drain $gate $source $bulk] {
            foreach {pattern replacement} $rename {
                if {[regsub $pattern $node $replacement node]} break
            }
            lappend nodes $node
        }
        lappend devices [list $model {*}$nodes $w $l]
    }
    return [signatures $devices]
}

# Records of the first list missing from the second, up to three.
proc missing {first second} {
    set result {}
    foreach record $first {
        set index [lsearch -exact $second $record]
        if {$index < 0} {
            lappend result $record
        } else {
            set second [lreplace $second $index $index]
        }
    }
    return [lrange $result 0 2]
}

# ADDRESS WALK
# Address k is applied from 4k ns with 100 ps edges and every row line is
# sampled 3.5 ns later.

set window 4
set sample 3.5

proc walk_deck {point library path} {
    global ports window sample
    set lines [list [sizing::header "Row decoder address walk" $point $library]]
    lappend lines ".include $path"
    lappend lines "xdecoder [join $ports] row_decoder"

    lappend lines "* ADDRESS"
    for {set bit 0} {$bit < 4} {incr bit} {
        set points {0 0}
        set level 0
        for {set address 1} {$address < 16} {incr address} {
            set next [expr {($address >> $bit) & 1}]
            if {$next != $level} {
                set start [expr {$address * $window}]
                lappend points ${start}n [expr {$level ? "{vdd}" : 0}] [format %.1fn [expr {$start + 0.1}]] \
                    [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
        }
        lappend lines "va$bit row_addr_$bit 0 pwl([join $points])"
    }

    lappend lines ".control" "tran 10p [expr {16 * $window}]n"
    for {set address 0} {$address < 16} {incr address} {
        set time [expr {$address * $window + $sample}]
        for {set row 0} {$row < 16} {incr row} {
            lappend lines "meas tran sel_${address}_$row find v(row_sel_$row) at=${time}n" \
                "meas tran selb_${address}_$row find v(row_sel_b_$row) at=${time}n"
        }
    }
    lappend lines ".endc"
    return [join $lines \n]
}

proc walk_names {} {
    set names {}
    for {set address 0} {$address < 16} {incr address} {
        for {set row 0} {$row < 16} {incr row} {
            lappend names sel_${address}_$row selb_${address}_$row
        }
    }
    return $names
}

# Runs the walk on the netlist at a corner of the lock and returns the
# sampled levels.
proc walk {path corner} {
    global lock work
    if {![file readable $path]} {
        error "netlist $path not found, build it with make first"
    }
    lassign [sizing::prepare [dict create -only $corner] [sizing::read_corners $lock]] points library
    set decks [dict create $corner [walk_deck [lindex $points 0] $library $path]]
    return [dict get [sizing::simulate [file join $work walk] $decks [walk_names] 1] $corner]
}

# A level above 0.9 vdd is high and one below 0.1 vdd is low, anything
# between fails.
proc level {values name vdd} {
    set value [dict get $values $name]
    if {$value > 0.9 * $vdd} {
        return 1
    }
    if {$value < 0.1 * $vdd} {
        return 0
    }
    error [format "%s is %.3f V, neither above %.3f V nor below %.3f V" $name $value [expr {0.9 * $vdd}] \
        [expr {0.1 * $vdd}]]
}

# The rows selected by each address, in address order. A row line and its
# complement at the same level fail.
proc selected {values vdd} {
    set result {}
    for {set address 0} {$address < 16} {incr address} {
        set rows {}
        for {set row 0} {$row < 16} {incr row} {
            set select [level $values sel_${address}_$row $vdd]
            set inverse [level $values selb_${address}_$row $vdd]
            if {$select == $inverse} {
                error "address $address: row_sel_$row and row_sel_b_$row are both [expr {$select ? "high" : "low"}]"
            }
            if {$select} {
                lappend rows $row
            }
        }
        lappend result $rows
    }
    return $result
}

# Levels of a correct decoder at vdd, with CHANGES {name value ...} laid over.
proc ideal {vdd changes} {
    set values {}
    for {set address 0} {$address < 16} {incr address} {
        for {set row 0} {$row < 16} {incr row} {
            set high [expr {$row == $address}]
            dict set values sel_${address}_$row [expr {$high ? $vdd : 0.0}]
            dict set values selb_${address}_$row [expr {$high ? 0.0 : $vdd}]
        }
    }
    return [dict merge $values $changes]
}

set rows {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# INTERFACE

test row_decoder-1.1 {the netlist has the ports of the shared interface, in order} -body {
    kaklet::subckt_ports $netlist row_decoder
} -result $ports

test row_decoder-1.2 {the schematic holds the devices and connections that the sizing script simulates} -body {
    namespace eval ::sizes {}
    source [file join $root sizing sizes.tcl]
    set sizes [dict map {stage gate} $::sizes::decoder { set gate }]
    set drawn [schematic_devices $netlist]
    set simulated [script_devices $sizes]
    if {$drawn ne $simulated} {
        error "schematic only: [missing $drawn $simulated]; sizing script only: [missing $simulated $drawn]"
    }
    llength $drawn
} -result 160

# SELECTION AT TT

test row_decoder-2.1 {at tt every address selects its own row and no other} -body {
    selected [walk $netlist tt] 1.2
} -result $rows

test row_decoder-2.2 {the walk fails on a missing netlist} -body {
    walk [file join $work nowhere.spice] tt
} -returnCodes error -match glob -result {netlist *nowhere.spice not found*}

test row_decoder-2.3 {the walk fails on a corner that the lock lacks} -body {
    walk $netlist nokit_corner
} -returnCodes error -result {unknown corner nokit_corner}

# JUDGING THE LEVELS

test row_decoder-3.1 {levels just inside both limits pass} -body {
    selected [ideal 1.2 {sel_3_3 1.081 selb_3_3 0.119 sel_3_4 0.119 selb_3_4 1.081}] 1.2
} -result $rows

test row_decoder-3.2 {a high row line just under 0.9 vdd fails} -body {
    selected [ideal 1.2 {sel_3_3 1.079}] 1.2
} -returnCodes error -result {sel_3_3 is 1.079 V, neither above 1.080 V nor below 0.120 V}

test row_decoder-3.3 {a low row line just over 0.1 vdd fails} -body {
    selected [ideal 1.2 {selb_3_3 0.121}] 1.2
} -returnCodes error -result {selb_3_3 is 0.121 V, neither above 1.080 V nor below 0.120 V}

test row_decoder-3.4 {a second selected row shows in the result} -body {
    lindex [selected [ideal 1.2 {sel_5_9 1.2 selb_5_9 0}] 1.2] 5
} -result {5 9}

test row_decoder-3.5 {an address that selects no row shows in the result} -body {
    lindex [selected [ideal 1.2 {sel_5_5 0 selb_5_5 1.2}] 1.2] 5
} -result {}

test row_decoder-3.6 {a row line and its complement both high fail} -body {
    selected [ideal 1.2 {selb_7_7 1.2}] 1.2
} -returnCodes error -result {address 7: row_sel_7 and row_sel_b_7 are both high}

# SIMULATION OUTPUT

test row_decoder-4.1 {a garbled value in the simulation output fails} -body {
    sizing::read_values [read_file [file join $cases garbled.txt]] [walk_names]
} -returnCodes error -result {cannot read value of sel_0_2 in line 'sel_0_2             =  1.2O0000e-03'}

test row_decoder-4.2 {a simulation output that stops early fails} -body {
    sizing::read_values [read_file [file join $cases stopped.txt]] [walk_names]
} -returnCodes error -result {value sel_0_3 not printed}

test row_decoder-4.3 {a measurement that ngspice could not make fails, though ngspice exits without an error} -body {
    sizing::log_problem [read_file [file join $cases failed.txt]]
} -result {log says 'Error: measure  sel_3_0  find(AT) : out of interval'}

test row_decoder-4.4 {an empty simulation output fails} -body {
    sizing::log_problem ""
} -result {empty log}

# LAYOUT

set magic [list magic -dnull -noconsole \
    -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set gds [file join $root build gds row_decoder.gds]
set tile [file join $root build gds readout_tile.gds]
set declared [file join $root layout row_decoder.edges]
set coverage [file join $root tests cases edges coverage.py]
lappend auto_path [file join $root layout kaklet]
package require kaklet

# Claims of coverage.py on the built row_decoder against its edges file:
# their count, then those that do not hold.
proc coverage {edges gds} {
    global work coverage
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set read [kaklet::read_edges $edges]
    set lines [list "outline [dict get $read outline]"]
    set layers {}
    foreach record [dict get $read vertical] {
        dict with record {}
        lappend layers $layer
        lappend lines "vertical $net $layer $low $high"
    }
    foreach pin [dict get $read pin] {
        dict with pin {}
        lappend layers $layer
        lappend lines "pin $net $layer $box"
    }
    foreach layer [lsort -unique $layers] {
        lappend lines "space $layer [kaklet::rule [lindex [dict get $kaklet::edge_layers $layer] 1]]"
    }
    set records [file join $work coverage.records]
    set channel [open $records w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec $::env(PYTHON_EXE) $coverage $gds row_decoder $records} output]} {
        error [string map {"\nchild process exited abnormally" ""} $output]
    }
    set count 0
    set bad {}
    foreach line [split $output \n] {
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

# Builds row_decoder in a copy of the layout folder with every OLD line of
# its edges file replaced by NEW; returns the exit status and the build's
# error line.
proc build_copy {name replacements} {
    global work root netlist declared magic
    set tree [file join $work copies $name]
    file delete -force $tree
    file mkdir [file join $tree build netlist]
    file copy [file join $root layout] [file join $tree layout]
    file copy $netlist [file join $tree build netlist]
    set text [read_file $declared]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "no line \"$old\" in the edges file"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open [file join $tree layout row_decoder.edges] w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $tree build.log]
    set status [catch {exec env CELL=row_decoder {*}$magic [file join $tree layout build.tcl] < /dev/null >& $log}]
    set last {}
    foreach line [split [read_file $log] \n] {
        if {[string match "build: *" $line]} {
            set last $line
            break
        }
    }
    return [list $status $last]
}

test row_decoder-5.1 {the built row_decoder has the declared outline, covers every declared track and pin, and its tracks are no wider at the edges} -body {
    coverage $declared $gds
} -result {91 {}}

test row_decoder-5.2 {row_decoder stops when a row line is declared off the row track of readout_cell} -body {
    build_copy row_sel {"pin row_sel_5 m3 29.4 103.325 30 103.725" "pin row_sel_5 m3 29.4 103.555 30 103.955"}
} -result {1 {build: row_decoder: row_sel_5 is declared at y = 103.555 to 103.955 um, the row_sel track of readout_cell row 5 lies at 103.325 to 103.725 um}}

test row_decoder-5.3 {row_decoder stops when the edges file lacks a row line} -body {
    build_copy no_pin {"pin row_sel_b_15 m3 29.4 302.405 30 302.805\n" ""}
} -result {1 {build: row_decoder: the edges file declares no pin of row_sel_b_15}}

test row_decoder-5.4 {row_decoder stops when a bus track lies 5 nm off the routing grid} -body {
    build_copy off_grid {"vertical predecode_b3 m2 8.77 9.09" "vertical predecode_b3 m2 8.775 9.095"}
} -result {1 {build: row_decoder: the predecode_b3 track is centred at 8.935 um, off the routing grid}}

test row_decoder-5.5 {row_decoder stops when its outline is not 16 rows of readout_cell high} -body {
    build_copy outline {"outline 30 320" "outline 30 340"}
} -result {1 {build: row_decoder: the edges file declares a height of 340.0 um, 16 rows of readout_cell take 320.0 um}}

test row_decoder-5.6 {row_decoder stops when an address pin is declared off the left edge} -body {
    build_copy address {"pin row_addr_2 m1 0 44.86 0.6 45.18" "pin row_addr_2 m1 0.23 44.86 0.83 45.18"}
} -result {1 {build: row_decoder: row_addr_2 is declared off the left edge}}

# ARRAY JUNCTION

# Runs the junction driver on the decoder and tile GDS; returns its results.
proc junction {decoder tile folder} {
    global magic cases root
    set width [lindex [dict get [kaklet::read_edges [file join $root layout row_decoder.edges]] outline] 0]
    set height [expr {2 * [lindex [dict get [kaklet::read_edges [file join $root layout readout_cell.edges]] outline] 1]}]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder junction.log]
    if {[catch {exec env DECODER=$decoder TILE=$tile FOLDER=$folder WIDTH=$width HEIGHT=$height \
            {*}$magic [file join $cases junction.tcl] < /dev/null >& $log}]} {
        error "junction run failed: [lindex [split [string trim [read_file $log]] \n] end]"
    }
    return [dict get [read_file [file join $folder results.tcl]] junction]
}

# Ports of a subcircuit and the nets that an instance puts on them, from
# Magic's hierarchical netlist.
proc instance_nets {path cell instance} {
    set text [string map {"\n+" " "} [read_file $path]]
    set ports {}
    set nets {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list .subckt $cell]} {
            set ports [lrange $words 2 end]
        } elseif {[lindex $words 0] eq "X$instance"} {
            set nets [lrange $words 1 end-1]
            if {[lindex $words end] ne $cell} {
                error "X$instance is an instance of [lindex $words end], not $cell"
            }
        }
    }
    if {![llength $ports] || [llength $ports] != [llength $nets]} {
        error "no instance $instance of $cell with its ports in $path"
    }
    set result {}
    foreach port $ports net $nets {
        dict set result $port $net
    }
    return $result
}

set junction [file join $work junction]

test row_decoder-6.1 {row_decoder and two readout_tile copies beside it are clean in full DRC} -body {
    set result [junction $gds $tile $junction]
    list [dict get $result drc style] [dict get $result drc total]
} -result {drc(full) 0}

test row_decoder-6.2 {each row line of the decoder joins the row track of its tile row, and no two join} -body {
    set spice [file join $junction junction.spice]
    set decoder [instance_nets $spice row_decoder decoder]
    set joined {}
    set nets {}
    foreach index {0 1} {
        set cells [instance_nets $spice readout_tile tile$index]
        foreach line {row_sel row_sel_b} {
            foreach row {0 1} {
                set net [dict get $cells ${line}_$row]
                lappend joined [expr {$net eq [dict get $decoder ${line}_[expr {2 * $index + $row}]]}]
                lappend nets $net
            }
        }
    }
    list $joined [llength [lsort -unique $nets]]
} -result {{1 1 1 1 1 1 1 1} 8}

test row_decoder-6.3 {the junction fails on a missing decoder layout} -body {
    junction [file join $work nowhere.gds] $tile [file join $work junction_missing]
} -returnCodes error -match glob -result {junction run failed: junction: cannot read */nowhere.gds}

test row_decoder-6.4 {the instance reader fails on a netlist without the instance} -body {
    instance_nets [file join $cases failed.txt] row_decoder decoder
} -returnCodes error -match glob -result {no instance decoder of row_decoder with its ports in *failed.txt}

cleanupTests
