package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set table [file join $root layout kaklet rules.tcl]
lappend auto_path [file join $root layout kaklet]
package require kaklet

# declarations of the rule table as {name value comment}
proc declarations {} {
    set channel [open $::table]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*variable\s+(\S+)\s+(\S+)\s*(.*)$} $line - name value comment]} {
            lappend result [list $name $value $comment]
        }
    }
    return $result
}

test rules-1.1 {a named rule gives its value} -body {
    list [kaklet::rule licon] [kaklet::rule m2_space] [kaklet::rule nwell_space]
} -result {0.17 0.14 1.27}

test rules-1.2 {an unknown rule name fails} -body {
    kaklet::rule m9_space
} -returnCodes error -result {unknown design rule m9_space}

test rules-1.3 {a qualified or empty name fails instead of reaching another variable} -body {
    list [catch {kaklet::rule ::kaklet::rules::licon} first] $first \
        [catch {kaklet::rule {}} second] $second
} -result {1 {unknown design rule ::kaklet::rules::licon} 1 {unknown design rule }}

test rules-1.4 {every rule in the table names the kit rule it stands for} -body {
    set missing {}
    foreach item [declarations] {
        lassign $item name value comment
        if {![regexp {^;#\s+\S+\.\S+} $comment]} {
            lappend missing $name
        }
    }
    set count [llength [info vars ::kaklet::rules::*]]
    list [expr {$count > 0 && [llength [declarations]] == $count}] $missing
} -result {1 {}}

test rules-1.5 {every rule value lies on the 5 nm grid} -body {
    set off {}
    foreach item [declarations] {
        lassign $item name value
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            lappend off $name
        }
    }
    set off
} -result {}

# drawn_below DECLARATIONS: names of NAME_drawn entries that lie below the entry NAME or have none
proc drawn_below {declarations} {
    set values {}
    foreach item $declarations {
        lassign $item name value
        if {![string is double -strict $value]} {
            error "rule $name has the value $value, not a number"
        }
        dict set values $name $value
    }
    set result {}
    dict for {name value} $values {
        if {![regexp {^(\w+)_drawn$} $name - minimum]} {
            continue
        }
        if {![dict exists $values $minimum] || $value < [dict get $values $minimum] - 1e-9} {
            lappend result $name
        }
    }
    return $result
}

test rules-1.6 {every value drawn above a kit rule lies at or above the rule in the table} -body {
    set drawn [lsearch -all -inline -regexp [lmap item [declarations] {lindex $item 0}] {_drawn$}]
    list [llength $drawn] [drawn_below [declarations]]
} -result {4 {}}

test rules-1.7 {a drawn value 5 nm below its rule or without one is found, one equal to it is not} -body {
    drawn_below {{gap 0.2} {gap_drawn 0.195} {space 0.2} {space_drawn 0.2} {width_drawn 0.3}}
} -result {gap_drawn width_drawn}

test rules-1.8 {a garbled drawn value fails} -body {
    drawn_below {{gap 0.2} {gap_drawn 0.2x}}
} -returnCodes error -result {rule gap_drawn has the value 0.2x, not a number}

cleanupTests
