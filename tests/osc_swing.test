# tests of scripts/osc_swing.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts osc_swing.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# differential tank voltage: 4 GHz, sampled every 10 ps, with a 2 mV offset and a
# different positive and negative peak
proc tank {high low {step 10e-12} {length 5e-9}} {
    set times {}
    set values {}
    set w [expr {2 * acos(-1) * 4e9}]
    for {set t 0.0} {$t <= $length} {set t [expr {$t + $step}]} {
        set s [expr {sin($w * $t + 0.3)}]
        lappend times $t
        lappend values [expr {$s > 0 ? $high * $s : $low * $s}]
    }
    return [list $times $values]
}

proc result {code vctrl vpk} {
    dict create code $code vctrl $vctrl vpk $vpk
}

# peaks and amplitude
test amplitude-1 {a 0.4 V sine gives 0.4 V, to well under the 10 ps sampling error} -body {
    lassign [tank 0.4 0.4] t v
    near [osc_swing::amplitude $t $v 0 5e-9] 0.4 2e-4
} -result 1

test amplitude-2 {unequal halves give their mean, and each peak its own sign} -body {
    lassign [tank 0.5 0.3] t v
    lassign [osc_swing::peaks $t $v 0 5e-9] high low
    list [near $high 0.5 3e-4] [near $low -0.3 3e-4] [near [osc_swing::amplitude $t $v 0 5e-9] 0.4 3e-4]
} -result {1 1 1}

test amplitude-3 {only the window counts: a swing that doubles after 2.5 ns} -body {
    lassign [tank 0.4 0.4] t v
    set doubled {}
    foreach time $t value $v {
        lappend doubled [expr {$time > 2.5e-9 ? 2 * $value : $value}]
    }
    list [near [osc_swing::amplitude $t $doubled 0 2.4e-9] 0.4 3e-4] \
         [near [osc_swing::amplitude $t $doubled 2.6e-9 5e-9] 0.8 6e-4]
} -result {1 1}

test amplitude-4 {a flat line is no oscillation and fails} -body {
    osc_swing::amplitude {0 1e-9 2e-9 3e-9} {0.1 0.1 0.1 0.1} 0 3e-9
} -returnCodes error -match glob -result {*no oscillation}

test amplitude-5 {an empty window fails} -body {
    lassign [tank 0.4 0.4] t v
    osc_swing::amplitude $t $v 6e-9 7e-9
} -returnCodes error -match glob -result {*0 positive and 0 negative peaks*}

# line
test line-1 {slope and intercept of an exact line} -body {
    lassign [osc_swing::line {1 2 3 4} {-1 1 3 5}] slope intercept
    list [near $slope 2 1e-12] [near $intercept -3 1e-12]
} -result {1 1}

test line-2 {a falling line keeps its sign} -body {
    lindex [osc_swing::line {0 1 2} {3 1 -1}] 0
} -result -2.0

test line-3 {a single point fails} -body {
    osc_swing::line {1} {2}
} -returnCodes error -match glob -result {*two or more*}

test line-4 {all x equal fails} -body {
    osc_swing::line {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*no slope}

# settled
test settled-1 {an error above the null means the swing must still fall} -body {
    osc_swing::settled 0.85 0.012 -0.003 0.25
} -result 0.79

test settled-2 {an error below the null means the swing must still rise} -body {
    near [osc_swing::settled 0.70 -0.018 -0.003 0.25] 0.76 1e-12
} -result 1

test settled-3 {a gain that is not positive fails} -body {
    osc_swing::settled 0.8 0.01 0 0
} -returnCodes error -match glob -result {*gain 0 is not positive}

# worst
test worst-1 {least and greatest in one order} -body {
    lassign [osc_swing::worst [list [result 0 0.35 0.71] [result 5 0.35 0.84] [result 9 1.35 0.79]] vpk] low high
    list [dict get $low code] [dict get $high code]
} -result {0 5}

test worst-2 {least and greatest in the other order} -body {
    lassign [osc_swing::worst [list [result 9 1.35 0.79] [result 5 0.35 0.84] [result 0 0.35 0.71]] vpk] low high
    list [dict get $low code] [dict get $high code]
} -result {0 5}

test worst-3 {no points fails} -body {
    osc_swing::worst {} vpk
} -returnCodes error -match glob -result {*no points*}

# check_samples: the four sample points, the other ends of the sweep and two inner codes
proc sweep {inner0 inner1} {
    list [result 0 0.35 0.75] [result 31 0.35 0.72] [result 31 1.35 0.80] [result 0 1.35 0.83] \
         [result 16 0.35 0.74] [result 16 1.35 0.81] [result 12 0.35 $inner0] [result 20 1.35 $inner1]
}

test check-1 {worst points at the sample points pass} -body {
    osc_swing::check_samples [sweep 0.74 0.81] vpk
} -result 1

test check-2 {an inner code within the tolerance passes} -body {
    osc_swing::check_samples [sweep 0.711 0.839] vpk
} -result 1

test check-3 {an inner code well below the sample points fails and names it} -body {
    osc_swing::check_samples [sweep 0.705 0.81] vpk
} -returnCodes error -match glob -result {*0.7050 V at code 12, vctrl 0.35 V*0.7200 V}

test check-4 {an inner code well above the sample points fails too} -body {
    osc_swing::check_samples [sweep 0.74 0.845] vpk
} -returnCodes error -match glob -result {*0.8450 V at code 20, vctrl 1.35 V*0.8300 V}

test check-5 {a sweep without every sample point fails} -body {
    osc_swing::check_samples [lreplace [sweep 0.74 0.81] 1 1] vpk
} -returnCodes error -match glob -result {*holds 3 of the 4 sample points}

test check-6 {a worst point beyond the other end of the sweep fails too} -body {
    # code 0 at 0.35 V is not a sample point, and 15 mV under code 31 there
    osc_swing::check_samples [lreplace [sweep 0.74 0.81] 0 0 [result 0 0.35 0.705]] vpk
} -returnCodes error -match glob -result {*at code 0, vctrl 0.35 V*}

# plan
test plan-1 {the sweep visits 64 points, each code once at each end, in order} -body {
    set points [dict get [osc_swing::plan sweep] points]
    set first [lindex $points 0]
    set turn [lindex $points 32]
    list [llength $points] [dict get $first code] [dict get $first vctrl] \
         [dict get [lindex $points 31] code] [dict get $turn code] [dict get $turn vctrl] \
         [dict get [lindex $points end] code]
} -result {64 0 0.35 31 31 1.35 0}

test plan-2a {a code step dwells 10 ns and 2 ns more a unit of the largest bit it changes} -body {
    set points [dict get [osc_swing::plan sweep] points]
    set dwells {}
    foreach i {1 2 16 33} {
        set p [lindex $points $i]
        lappend dwells [format %.0f [expr {1e9 * ([dict get $p end] - [dict get $p start])}]]
    }
    set dwells
} -result {12 14 42 12}

test plan-2b {the first point at 1.35 V carries the 60 ns ramp} -body {
    set p [lindex [dict get [osc_swing::plan sweep] points] 32]
    format %.0f [expr {1e9 * ([dict get $p end] - [dict get $p start])}]
} -result 70

test plan-2 {points follow each other without gaps} -body {
    set points [dict get [osc_swing::plan sweep] points]
    set gaps 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[dict get $a end] != [dict get $b start]} {
            incr gaps
        }
    }
    set gaps
} -result 0

test plan-3 {a sample run starts as the sweep does and then visits the sample points} -body {
    set order {}
    foreach p [dict get [osc_swing::plan sample] points] {
        lappend order [list [dict get $p code] [dict get $p vctrl]]
    }
    set order
} -result {{0 0.35} {31 0.35} {16 0.35} {0 1.35} {16 1.35}}

test plan-3b {sample points dwell 60 ns, with the bit wait and the ramp} -body {
    set dwells {}
    foreach p [dict get [osc_swing::plan sample] points] {
        lappend dwells [format %.0f [expr {1e9 * ([dict get $p end] - [dict get $p start])}]]
    }
    set dwells
} -result {350 92 76 152 92}

test plan-4 {an unknown mode fails} -body {
    osc_swing::plan all
} -returnCodes error -match glob -result {*sweep or sample*}

cleanupTests
