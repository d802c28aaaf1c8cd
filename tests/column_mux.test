package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases column_mux]
set work [file join $root build tests column_mux]
set xschem [list xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl "set top_is_subckt 1"]

# A level counts within a tenth of vdd of its rail.
set margin 0.1
set vdd 1.2
set step 4.0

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

proc netlist {sheet folder} {
    global xschem
    file mkdir $folder
    exec {*}$xschem -o $folder -N column_mux.spice $sheet 2>@1
    return [file join $folder column_mux.spice]
}

# Eight steps: for each col_sel value, a hit on the selected column with
# every other line idle, then the selected line idle with every other line
# carrying a hit. data_hit is read at the end of each step.
proc deck {netlist} {
    global env vdd step
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set sources {}
    foreach pin {col_sel_0 col_sel_1 data_b_0 data_b_1 data_b_2 data_b_3} {
        set points {}
        for {set index 0} {$index < 8} {incr index} {
            set column [expr {$index / 2}]
            set hit [expr {$index % 2 == 0}]
            switch -glob $pin {
                col_sel_* { set high [expr {($column >> [string index $pin end]) & 1}] }
                data_b_* {
                    set selected [expr {[string index $pin end] == $column}]
                    set high [expr {$selected != $hit}]
                }
            }
            set level [expr {$high ? $vdd : 0}]
            set start [expr {$index * $step}]
            lappend points [format %gn $start] $level [format %gn [expr {$start + $step - 0.1}]] $level
        }
        lappend sources "v$pin $pin 0 pwl([join $points])"
    }
    set measures {}
    for {set index 0} {$index < 8} {incr index} {
        set at [expr {($index + 1) * $step - 0.2}]
        lappend measures "meas tran level_[expr {$index / 2}]_[expr {$index % 2 == 0}] find v(data_hit) at=${at}n"
    }
    return [join [list "* column_mux selection at tt" \
        ".lib $library tt" ".temp 27" ".option num_threads=1" ".include $netlist" \
        "vdd vdd 0 $vdd" "vss vss 0 0" {*}$sources \
        "xmux data_b_0 data_b_1 data_b_2 data_b_3 col_sel_0 col_sel_1 data_hit vdd vss column_mux" \
        "cload data_hit 0 50f" \
        ".control" "tran 10p [expr {8 * $step}]n" {*}$measures "echo column_mux_levels_end" ".endc" ".end"] \n]
}

# ngspice writes the kit models' warnings into its working folder, so each
# run works in its own.
proc simulate {name netlist} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [deck $netlist]
    close $channel
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b deck.sp 2>@1} output
    } finally {
        cd $here
    }
    return $output
}

# Each level printed exactly once, as a number, before the end mark.
proc levels {output} {
    if {[lsearch -exact [split $output] column_mux_levels_end] < 0} {
        error "ngspice output ends before the levels"
    }
    set found {}
    for {set column 0} {$column < 4} {incr column} {
        foreach hit {1 0} {
            set name level_${column}_$hit
            set lines [regexp -all -inline -line "^$name\\s*=.*\$" $output]
            if {[llength $lines] == 0} {
                error "$name missing"
            }
            if {[llength $lines] > 1} {
                error "$name printed more than once"
            }
            if {![regexp "^$name\\s*=\\s*(\\S+)\$" [lindex $lines 0] -> value]
                    || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "cannot read [lindex $lines 0]"
            }
            dict set found $column $hit $value
        }
    }
    return $found
}

# data_hit must sit at vdd for a hit on the selected column and at vss
# otherwise.
proc judge {found} {
    global vdd margin
    set passed {}
    dict for {column values} $found {
        dict for {hit value} $values {
            set target [expr {$hit ? $vdd : 0.0}]
            if {abs($value - $target) > $margin * $vdd} {
                set state [expr {$hit ? "a hit" : "no hit"}]
                error "col_sel $column with $state on its column gives data_hit at $value V"
            }
        }
        lappend passed $column
    }
    return $passed
}

proc canned {replacements} {
    set text "level_0_1 = 1.2\nlevel_0_0 = 0\nlevel_1_1 = 1.2\nlevel_1_0 = 0\n"
    append text "level_2_1 = 1.2\nlevel_2_0 = 0\nlevel_3_1 = 1.2\nlevel_3_0 = 0\ncolumn_mux_levels_end\n"
    return [string map $replacements $text]
}

# SELECTION

test column-mux-select {each col_sel value passes its own data_b, inverted, and no other} -body {
    set built [netlist [file join $root xschem column_mux.sch] [file join $work drawn]]
    judge [levels [simulate drawn $built]]
} -result {0 1 2 3}

test column-mux-swapped {a decoder that swaps columns 1 and 2 fails} -body {
    set copy [file join $work swapped]
    file mkdir [file join $copy xschem draw]
    foreach name {schematic.py size.tcl column_mux.py column_mux.devices} {
        file copy -force [file join $root xschem draw $name] [file join $copy xschem draw]
    }
    exec patch -s -d $copy -p1 -i [file join $cases swapped_select.patch]
    exec python3 [file join $copy xschem draw column_mux.py] \
        --sizes [file join $root sizing sizes.tcl] --symbol [file join $copy column_mux.sym] 2>@1
    set built [netlist [file join $copy xschem column_mux.sch] [file join $copy netlist]]
    judge [levels [simulate swapped $built]]
} -returnCodes error -result {col_sel 1 with a hit on its column gives data_hit at *} -match glob

test column-mux-no-netlist {a run without the netlist fails} -body {
    levels [simulate no_netlist [file join $work nowhere.spice]]
} -returnCodes error -result {ngspice output ends before the levels}

# READING

test column-mux-levels {the levels of a plain output} -body {
    judge [levels [canned {}]]
} -result {0 1 2 3}

test column-mux-missing {a missing level fails} -body {
    levels [canned {"level_2_1 = 1.2\n" ""}]
} -returnCodes error -result {level_2_1 missing}

test column-mux-garbled {a garbled level fails} -body {
    levels [canned {"level_1_0 = 0\n" "level_1_0 = 0.0.1\n"}]
} -returnCodes error -result {cannot read level_1_0 = 0.0.1}

test column-mux-twice {a level printed twice fails} -body {
    levels [canned {"level_3_0 = 0\n" "level_3_0 = 0\nlevel_3_0 = 0\n"}]
} -returnCodes error -result {level_3_0 printed more than once}

test column-mux-cut {an output that ends before the levels fails} -body {
    levels [canned {"column_mux_levels_end\n" ""}]
} -returnCodes error -result {ngspice output ends before the levels}

# LIMITS

test column-mux-high-inside {a high level just inside the margin passes} -body {
    judge [levels [canned {"level_2_1 = 1.2" "level_2_1 = 1.09"}]]
} -result {0 1 2 3}

test column-mux-high-outside {a high level just past the margin fails} -body {
    judge [levels [canned {"level_2_1 = 1.2" "level_2_1 = 1.07"}]]
} -returnCodes error -result {col_sel 2 with a hit on its column gives data_hit at 1.07 V}

test column-mux-low-inside {a low level just inside the margin passes} -body {
    judge [levels [canned {"level_1_0 = 0" "level_1_0 = 0.11"}]]
} -result {0 1 2 3}

test column-mux-low-outside {a low level just past the margin fails} -body {
    judge [levels [canned {"level_1_0 = 0" "level_1_0 = 0.13"}]]
} -returnCodes error -result {col_sel 1 with no hit on its column gives data_hit at 0.13 V}

cleanupTests
