# subckt_lines FILE CELL: lines of the .subckt CELL in a SPICE netlist, continuation lines joined
proc kaklet::subckt_lines {file cell} {
    if {[catch {open $file r} channel]} {
        error "cannot read netlist $file: $channel"
    }
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                lappend lines $line
            }
        } elseif {$keyword eq ".ends"} {
            return $lines
        } elseif {$keyword eq ".subckt"} {
            error "$file: .subckt $cell has no .ends before the next .subckt"
        } else {
            lappend lines $line
        }
    }
    if {$inside} {
        error "$file: .subckt $cell has no .ends"
    }
    error "no .subckt $cell in $file"
}

# subckt_ports FILE CELL: port names of CELL, in order
proc kaklet::subckt_ports {file cell} {
    set words [regexp -all -inline {\S+} [lindex [subckt_lines $file $cell] 0]]
    return [lmap word [lrange $words 2 end] {
        if {[string first = $word] >= 0} break
        set word
    }]
}

# read_devices FILE CELL: the kit devices of CELL as a dict of name {nodes model w l nf m}, model without its sky130_fd_pr__ prefix
proc kaklet::read_devices {file cell} {
    set devices {}
    foreach line [lrange [subckt_lines $file $cell] 1 end] {
        if {![regexp {^([Xx]\S+)\s+(.*)$} $line - name rest]} continue
        set nodes {}
        set model ""
        set parameters {nf 1 m 1}
        foreach token [regexp -all -inline {\S+} $rest] {
            if {$model eq ""} {
                if {[string match sky130_fd_pr__* $token]} {
                    set model [string range $token 14 end]
                } else {
                    lappend nodes [string tolower $token]
                }
            } elseif {[regexp {^(\w+)=(.*)$} $token - key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        if {$model eq ""} continue
        set record [dict create nodes $nodes model $model]
        foreach key {w l nf m} {
            if {![dict exists $parameters $key]} {
                error "$file: $name has no [string toupper $key]"
            }
            set value [dict get $parameters $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$file: $name has [string toupper $key]=$value, not a positive number"
            }
            dict set record $key $value
        }
        dict set devices $name $record
    }
    if {![dict size $devices]} {
        error "$file: .subckt $cell has no kit devices"
    }
    return $devices
}
