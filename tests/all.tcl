package require tcltest

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# OUTPUT TEE
# runAllTests keeps the per-file results to itself, so its output is read
# as it passes to learn which file runs and which one broke off.
namespace eval tee {
    variable current ""
    variable ran {}
    variable reported {}
    variable broken {}
    variable pending ""
    variable closing 0
}

proc tee::handler {command channel args} {
    variable current
    variable ran
    variable broken
    variable pending
    switch $command {
        initialize {
            return {initialize finalize watch write}
        }
        write {
            set data [lindex $args 0]
            puts -nonewline stdout $data
            flush stdout
            append pending $data
            while {[set end [string first \n $pending]] >= 0} {
                set line [string range $pending 0 [expr {$end - 1}]]
                set pending [string range $pending [expr {$end + 1}] end]
                if {[string match *.test $line] && ![string match {* *} $line]} {
                    set current $line
                    lappend ran $line
                } elseif {[string match "Test file error:*" $line]} {
                    lappend broken $current
                }
            }
            return [string length $data]
        }
    }
}

proc tee::count {args} {
    variable current
    variable reported
    variable closing
    if {!$closing} {
        lappend reported $current
    }
}

rename tcltest::cleanupTests tcltest::CleanupTestsOriginal
proc tcltest::cleanupTests {{calledFromAllFile 0}} {
    if {$calledFromAllFile} {
        set ::tee::closing 1
        set ::tee::totals [array get ::tcltest::numTests]
    }
    uplevel 1 [list tcltest::CleanupTestsOriginal $calledFromAllFile]
}

# tcltest::outputChannel takes a file name only, so its variable is set.
set channel [chan create write tee::handler]
chan configure $channel -buffering none
set tcltest::outputChannel $channel
trace add variable ::tcltest::numTests(Total) write tee::count

# RUN
tcltest::runAllTests

array set totals $::tee::totals
set bad {}
foreach file $::tee::ran {
    if {$file ni $::tee::reported || $file in $::tee::broken} {
        lappend bad $file
    }
}
set failed [expr {$totals(Failed) + [llength $bad]}]

if {[llength $bad]} {
    puts "test files that broke off or gave no results: [join $bad {, }]"
}
if {$totals(Skipped)} {
    puts "$totals(Skipped) skipped"
}
if {$totals(Total) == 0} {
    puts "no tests ran"
}
puts "$totals(Passed) passed, $failed failed"
exit [expr {$failed > 0 || $totals(Total) == 0}]
