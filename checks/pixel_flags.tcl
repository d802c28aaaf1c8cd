proc fail {reason} {
    puts "PIXEL FLAGS FAIL: $reason"
    exit 1
}

# CORNERS
proc corners {limits} {
    if {![file readable $limits]} {
        fail "limits file $limits cannot be read"
    }
    set file [open $limits]
    set text [read $file]
    close $file

    set names {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[\[*\]\]} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        fail "no corner in $limits"
    }
    return $names
}

# FLAGS OF ONE RUN
proc flags {log wanted} {
    if {![file readable $log]} {
        fail "run log $log cannot be read"
    }
    set file [open $log]
    set text [read $file]
    close $file

    set found {}
    foreach line [split $text \n] {
        foreach flag $wanted {
            if {[regexp "^$flag\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
                if {[dict exists $found $flag]} {
                    fail "$flag is printed twice in $log"
                }
                if {![string is double -strict $value]} {
                    fail "$flag is not a number in $log: $value"
                }
                dict set found $flag $value
            } elseif {[regexp "^$flag\\s*=" $line]} {
                fail "unparsed line in $log: $line"
            }
        }
    }
    foreach flag $wanted {
        if {![dict exists $found $flag]} {
            fail "$flag is missing from $log"
        }
        if {[dict get $found $flag] != 1} {
            fail "$flag = [dict get $found $flag] in $log"
        }
    }
}

# MAIN
if {[llength $argv] < 3} {
    fail "usage: pixel_flags.tcl RUN_FOLDER LIMITS FLAG ..."
}
set wanted [lassign $argv folder limits]
if {![file isdirectory $folder]} {
    fail "run folder $folder does not exist"
}

set corners [corners $limits]
foreach corner $corners {
    flags [file join $folder $corner run.log] $wanted
}

set samples 0
foreach run [lsort [glob -nocomplain -directory $folder -type d *_sample_*]] {
    flags [file join $run run.log] $wanted
    incr samples
}

puts "PIXEL FLAGS PASS: [join $wanted {, }] at [llength $corners] corners and $samples samples"
