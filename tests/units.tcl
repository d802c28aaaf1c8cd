# Runs unittest discovery on folder. Returns the verdict (ok, or why the run
# does not count as a pass) and the number of tests that ran.
proc units {folder minimum} {
    set status [catch {exec python3 -B -m unittest discover -s $folder 2>@1} output]
    set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
    if {![regexp {^Ran (\d+) tests? in } [lsearch -inline -regexp $lines {^Ran \d+ tests? in }] -> count]} {
        return [list "no test count in the output" 0]
    }
    # A study test may print to stdout, which Python flushes after the
    # summary on stderr, so the verdict is the first line after the count.
    set ran [lsearch -regexp $lines {^Ran \d+ tests? in }]
    set verdict [lsearch -inline -regexp [lrange $lines $ran+1 end] {^(OK|FAILED)}]
    if {$status || $verdict ne "OK"} {
        return [list "$verdict after $count tests" $count]
    }
    if {$count < $minimum} {
        return [list "$count tests ran, expected at least $minimum" $count]
    }
    return [list ok $count]
}
