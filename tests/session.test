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

# rising ref edges of a pwl point list, in ns
proc rises {points} {
    set result {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$v0 == 0 && $v1 > 0} {
            lappend result [format %.3f [expr {($t0 + $t1) / 2 * 1e9}]]
        }
    }
    return [lsort -unique -real $result]
}

test ref-1 {edges from the hold move by the latency, and from the shift by the shift} -body {
    list [rises [loop::ref_pwl 1.8 50e-9 34e-9 -0.5e-9]] [rises [loop::ref_pwl 1.8 50e-9 34e-9 -0.5e-9 18e-9 0.4e-9]]
} -result {{2.000 10.000 18.000 26.000 33.500 41.500} {2.000 10.000 18.400 26.400 33.500 41.500}}

cleanupTests
