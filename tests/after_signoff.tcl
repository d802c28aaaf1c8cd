set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CHECKS ON THE SIGN-OFF RUN
# Each reads what the last `signoff run signoff/readout_column.toml` left in
# build/signoff/readout_column, so it must run after it.
set checks {
    {pixel flags}
    {tclsh checks/pixel_flags.tcl build/signoff/readout_column/spec/pixel
        signoff/readout_column.limits.toml second_event_ignored reset_clears_hit}
}

set passed 0
set failed 0
foreach {name command} $checks {
    set status [catch {exec {*}$command 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] {child process exited abnormally}]
    puts "$name: [lindex $lines end]"
    if {$status == 0} { incr passed } else { incr failed }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
