# drop_dummies SOURCE TARGET: copy a SPICE netlist without the devices whose drain, gate and source are one net; returns how many were dropped
# The bias mirror's end dummies are tied this way, and none of its schematic devices is.
proc drop_dummies {source target} {
    set file [open $source]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set kept {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s} $line - drain gate source]
            && $drain eq $gate && $gate eq $source} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    set file [open $target w]
    puts $file [join $kept \n]
    close $file
    return $dropped
}

# netgen_verdict REPORT: the text from the last final result line of a netgen report to its end
proc netgen_verdict {report} {
    if {[catch {open $report} file]} {
        error "cannot read netgen report $report"
    }
    set lines [split [read $file] \n]
    close $file
    set index [lindex [lsearch -all -glob $lines {Final result:*}] end]
    if {$index eq ""} {
        error "netgen report $report has no final result"
    }
    set verdict [string trim [string range [lindex $lines $index] [string length "Final result:"] end]]
    # netgen may close a clean report with a line holding one full stop
    foreach line [lrange $lines [expr {$index + 1}] end] {
        if {[string trim $line] ni {"" .}} {
            append verdict " " [string trim $line]
        }
    }
    return [string trim $verdict]
}

# lvs LAYOUT SCHEMATIC CELL FOLDER: netgen on the extracted LAYOUT without its dummies against SCHEMATIC; returns the dummy count and the verdict
proc lvs {layout schematic cell folder} {
    global env
    foreach path [list $layout $schematic] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set filtered [file join $folder $cell.lvs.spice]
    set report [file join $folder $cell.lvs.txt]
    file delete $report
    set dummies [drop_dummies $layout $filtered]
    if {[catch {exec netgen -batch lvs [list $filtered $cell] [list $schematic $cell] $setup $report \
            < /dev/null >& [file join $folder netgen.log]} message]} {
        error "netgen failed: $message"
    }
    return [list $dummies [netgen_verdict $report]]
}
