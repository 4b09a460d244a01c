# tests of scripts/lockwin.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts lockwin.tcl]

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

# a clock at 1.8 V with 10 ps edges, low and high for the given times in turn, from low
proc square_wave {widths} {
    set times {0}
    set values {0}
    set t 0
    set level 0
    foreach width $widths {
        set t [expr {$t + $width}]
        lappend times $t [expr {$t + 10e-12}]
        set level [expr {1.8 - $level}]
        lappend values [expr {1.8 - $level}] $level
    }
    lappend times [expr {$t + 1e-9}]
    lappend values $level
    list $times $values
}

test levels-1 {levels read above and below the threshold at each check} -body {
    lockwin::levels {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} 0.9 {0.2e-9 1.5e-9 2.9e-9}
} -result {0 1 0}

test levels-2 {a check outside the waveform fails} -body {
    lockwin::levels {0 1e-9} {0 1.8} 0.9 {2e-9}
} -returnCodes error -match glob -result {*outside the waveform*}

test errors-1 {wrong flags are counted, missed and false alike} -body {
    list [lockwin::flag_errors {0 1 1 0 0 1 1 0} {0 1 1 0 0 1 1 0}] \
        [lockwin::flag_errors {0 1 1 0 0 1 1 0} {1 1 1 1 1 1 1 1}] \
        [lockwin::flag_errors {0 1 1 0 0 1 1 0} {0 0 0 0 0 0 0 0}] \
        [lockwin::flag_errors {0 1 1 0} {0 1 0 0}]
} -result {0 4 4 1}

test errors-2 {lists of different length fail} -body {
    lockwin::flag_errors {0 1 1} {0 1}
} -returnCodes error -result {lockwin: 3 expected flags against 2 seen}

test errors-3 {a flag that is not 0 or 1 fails} -body {
    lockwin::flag_errors {0 1} {0 x}
} -returnCodes error -match glob -result {*must be 0 or 1*}

test steady-1 {high, low and crossing windows} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 1.8 1.8 1.8 0}
    list [lockwin::steady $times $values 0.9 1e-9 3e-9] \
        [lockwin::steady $times {0 0 0 0 0} 0.9 0 4e-9] \
        [lockwin::steady $times $values 0.9 0 2e-9]
} -result {1 0 mixed}

test steady-2 {a window with no point fails} -body {
    lockwin::steady {0 1e-9} {0 0} 0.9 2e-9 3e-9
} -returnCodes error -match glob -result {*no point*}

test pulse-1 {a 3 ns low and 5 ns high clock} -body {
    lassign [square_wave {3e-9 5e-9 3e-9 5e-9}] times values
    lassign [lockwin::pulse_min $times $values 0.9] low high
    list [near $low 3e-9 1e-14] [near $high 5e-9 1e-14]
} -result {1 1}

test pulse-2 {low and high swapped come back swapped} -body {
    lassign [square_wave {5e-9 3e-9 5e-9 3e-9}] times values
    lassign [lockwin::pulse_min $times $values 0.9] low high
    list [near $low 5e-9 1e-14] [near $high 3e-9 1e-14]
} -result {1 1}

test pulse-3 {the narrowest low pulse is found early or late in the run} -body {
    lassign [square_wave {4e-9 4e-9 0.15e-9 4e-9 4e-9 4e-9 4e-9}] times values
    set early [lindex [lockwin::pulse_min $times $values 0.9] 0]
    lassign [square_wave {4e-9 4e-9 4e-9 4e-9 0.15e-9 4e-9 4e-9}] times values
    set late [lindex [lockwin::pulse_min $times $values 0.9] 0]
    list [near $early 0.15e-9 1e-14] [near $late 0.15e-9 1e-14]
} -result {1 1}

test pulse-4 {the part pulse before the first edge is not counted} -body {
    lassign [square_wave {0.15e-9 4e-9 4e-9 4e-9 4e-9}] times values
    near [lindex [lockwin::pulse_min $times $values 0.9] 0] 4e-9 1e-14
} -result 1

test pulse-5 {a clock with no whole high pulse fails} -body {
    lockwin::pulse_min {0 1e-9 1.01e-9 2e-9} {1.8 1.8 0 0} 0.9
} -returnCodes error -match glob -result {*no whole low and high*}

cleanupTests
