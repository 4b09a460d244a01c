# tests of the ngspice session in bench/loop.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loop.tcl]

set sessionDir [makeDirectory session]
set env(SIGNOFF_DIR) $sessionDir

proc pwl_points {count} {
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points ${i}n [expr {$i % 2}]
    }
    return "alter @v1\[pwl\] = \[ [join $points { }] \]"
}

set deck "* session test\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.end"

test session-1 {a short pwl alter goes through} -body {
    set session [loop::session_open $deck short]
    try {
        loop::session_do $session [pwl_points 3]
        expr {[loop::session_value $session {@v1[pwl][4]}] == 2e-9}
    } finally {
        loop::session_close $session
    }
} -result 1

test session-2 {an alter too long for ngspice fails instead of keeping the old source} -body {
    set session [loop::session_open $deck long]
    try {
        loop::session_do $session [pwl_points 700]
    } finally {
        loop::session_close $session
    }
} -returnCodes error -match glob -result {*too many args*}

cleanupTests
