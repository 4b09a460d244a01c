# Runs every tests/*.test and exits 1 when a test fails or a test file stops with an error.

package require tcltest 2.5

set failures 0
set reports 0
set counts {0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::reports
    set ::counts [list $numTests(Passed) $numTests(Failed)]
    if {$numTests(Failed) > 0} {
        set ::failures 1
    }
}

# One process, so the hook sees each file's count; a file that stops early never reports.
tcltest::configure -singleproc 1 -testdir [file dirname [file normalize [info script]]] -file *.test
tcltest::configure {*}$argv
set files [llength [glob -directory [tcltest::configure -testdir] *.test]]
tcltest::runAllTests
puts "tcl: [lindex $counts 0] passed, [lindex $counts 1] failed"

if {$failures || $reports != $files + 1} {
    puts "tests/all.tcl: failures, or a test file that did not finish"
    exit 1
}
exit 0
