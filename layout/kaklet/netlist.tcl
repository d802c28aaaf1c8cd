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
# Every other card in the cell is refused, so that a subcircuit instance or a bare element cannot go missing from a layout unseen.
proc kaklet::read_devices {file cell} {
    set devices {}
    foreach line [lrange [subckt_lines $file $cell] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^[Xx]} $line]} {
            if {[regexp {^[A-Za-z]\S*} $line element]} {
                error "$file: $element in .subckt $cell is not a kit device: $line"
            }
            error "$file: cannot read this line of .subckt $cell: $line"
        }

        # quoted values stay one token
        set tokens [regexp -all -inline {[^\s=]+='[^']*'|[^\s=]+="[^"]*"|\S+} $line]
        set name [lindex $tokens 0]
        set nodes {}
        set model ""
        set parameters {nf 1 m 1}
        foreach token [lrange $tokens 1 end] {
            if {$model eq ""} {
                if {[string match sky130_fd_pr__* $token]} {
                    set model [string range $token 14 end]
                } elseif {[string first = $token] >= 0} {
                    break
                } else {
                    lappend nodes $token
                }
            } elseif {[regexp {^(\w+)=(.+)$} $token - key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                error "$file: $name has \"$token\" where a KEY=VALUE parameter belongs: $line"
            }
        }
        if {$model eq ""} {
            if {[llength $nodes] < 2} {
                error "$file: $name names no kit device: $line"
            }
            error "$file: $name is an instance of [lindex $nodes end], not a kit device: $line"
        }
        if {[llength $nodes] < 2} {
            error "$file: $name has [llength $nodes] nodes: $line"
        }
        if {[dict exists $devices $name]} {
            error "$file: $name is given twice"
        }
        set record [dict create nodes [string tolower $nodes] model $model]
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
