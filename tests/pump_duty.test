# tests of scripts/pump_duty.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pump_duty.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Pulse train of amplitude(k) on for width from 0.5 ns into each 8 ns period, 10 ps edges,
# sampled at the corners and every 0.3 ns between, so the trapezoid is exact
proc train {width periods amplitude} {
    set times {}
    set values {}
    set t 0.0
    for {set k 0} {$k < $periods} {incr k} {
        set a [expr {$k * 8e-9 + 0.5e-9}]
        set b [expr {$a + $width}]
        set level [apply [list k $amplitude] $k]
        foreach {ta tb v} [list [expr {$k * 8e-9}] $a 0.0 [expr {$a + 10e-12}] $b $level \
                [expr {$b + 10e-12}] [expr {($k + 1) * 8e-9}] 0.0] {
            for {set s $ta} {$s < $tb - 1e-15} {set s [expr {$s + 0.3e-9}]} {
                if {$s > $t || [llength $times] == 0} {
                    lappend times $s
                    lappend values $v
                    set t $s
                }
            }
            lappend times $tb
            lappend values $v
            set t $tb
        }
    }
    return [list $times $values]
}

# period_currents
test periods-1 {200 uA for 2 ns of 8 ns gives 50 uA in every period} -body {
    lassign [train 2e-9 20 {expr {200e-6}}] t i
    set worst 0.0
    foreach value [pump_duty::period_currents $t $i 8e-9 8e-9 10] {
        set worst [expr {max($worst, abs($value - 50e-6))}]
    }
    expr {$worst < 1e-12}
} -result 1

test periods-2 {7 ns of DN at -190 uA from a window that cuts the pulses} -body {
    lassign [train 7e-9 20 {expr {-190e-6}}] t i
    set values [pump_duty::period_currents $t $i 13.7e-9 8e-9 12]
    list [llength $values] [near [lindex $values 0] -166.25e-6 1e-12] [near [lindex $values end] -166.25e-6 1e-12]
} -result {12 1 1}

test periods-3 {each period keeps its own charge} -body {
    lassign [train 4e-9 6 {expr {($k + 1) * 100e-6}}] t i
    set values {}
    foreach value [pump_duty::period_currents $t $i 0 8e-9 6] {
        lappend values [expr {round($value * 1e6)}]
    }
    set values
} -result {50 100 150 200 250 300}

test periods-4 {samples that end before the last period fail} -body {
    lassign [train 2e-9 10 {expr {200e-6}}] t i
    pump_duty::period_currents $t $i 8e-9 8e-9 10
} -returnCodes error -match glob -result {*do not cover*}

test periods-5 {a garbled sample fails} -body {
    lassign [train 2e-9 4 {expr {200e-6}}] t i
    lset i 20 1.2e-4x
    pump_duty::period_currents $t $i 0 8e-9 3
} -returnCodes error -match glob -result {*not numeric*}

test periods-6 {time running backwards fails} -body {
    lassign [train 2e-9 4 {expr {200e-6}}] t i
    lset t 20 [lindex $t 18]
    pump_duty::period_currents $t $i 0 8e-9 3
} -returnCodes error -match glob -result {*time falls*}

test periods-7 {unequal lengths fail} -body {
    lassign [train 2e-9 4 {expr {200e-6}}] t i
    pump_duty::period_currents $t [lrange $i 1 end] 0 8e-9 3
} -returnCodes error -match glob -result {*times against*}

# judge
test judge-1 {a steady 4 ns UP train at its nominal passes} -body {
    lassign [train 4e-9 80 {expr {200e-6}}] t i
    set verdict [pump_duty::judge [pump_duty::period_currents $t $i 8e-9 8e-9 64] 100e-6 0.10 0.05]
    list [near [dict get $verdict mean] 100e-6 1e-12] [dict get $verdict settled] [dict get $verdict steady]
} -result {1 1 1}

test judge-2 {a 200 ns limit cycle of 10 % on a right mean is flagged} -body {
    lassign [train 4e-9 80 {expr {200e-6 * (1 + 0.1 * sin(2 * acos(-1) * $k * 8e-9 / 200e-9))}}] t i
    set verdict [pump_duty::judge [pump_duty::period_currents $t $i 8e-9 8e-9 64] 100e-6 0.10 0.05]
    list [dict get $verdict settled] [dict get $verdict steady] [near [dict get $verdict ripple] 0.2 0.01]
} -result {1 0 1}

test judge-3 {half the nominal current fails, and so does twice it} -body {
    lassign [train 2e-9 20 {expr {200e-6}}] t i
    set currents [pump_duty::period_currents $t $i 0 8e-9 16]
    list [dict get [pump_duty::judge $currents 100e-6 0.10 0.05] settled] \
        [dict get [pump_duty::judge $currents 25e-6 0.10 0.05] settled] \
        [near [dict get [pump_duty::judge $currents 100e-6 0.10 0.05] error] -0.5 1e-9]
} -result {0 0 1}

test judge-4 {a DN train against an UP nominal fails} -body {
    lassign [train 2e-9 20 {expr {-200e-6}}] t i
    set verdict [pump_duty::judge [pump_duty::period_currents $t $i 0 8e-9 16] 50e-6 0.10 0.05]
    list [dict get $verdict settled] [near [dict get $verdict error] -2.0 1e-9]
} -result {0 1}

test judge-5 {the spread is the same whichever period holds the extreme} -body {
    set a [pump_duty::judge {100e-6 104e-6 97e-6 100e-6} 100e-6 0.10 0.05]
    set b [pump_duty::judge {97e-6 100e-6 100e-6 104e-6} 100e-6 0.10 0.05]
    list [near [dict get $a ripple] 0.07 1e-9] [near [dict get $b ripple] 0.07 1e-9] \
        [dict get $a steady] [dict get $b steady]
} -result {1 1 0 0}

test judge-6 {a bound just above the spread passes} -body {
    dict get [pump_duty::judge {100e-6 104e-6 97e-6 100e-6} 100e-6 0.10 0.08] steady
} -result 1

test judge-7 {a nominal of zero fails} -body {
    pump_duty::judge {50e-6 50e-6} 0 0.10 0.05
} -returnCodes error -match glob -result {*nonzero*}

test judge-8 {a garbled period current fails} -body {
    pump_duty::judge {50e-6 nan} 50e-6 0.10 0.05
} -returnCodes error -match glob -result {*not numeric*}

test judge-9 {one period is too few} -body {
    pump_duty::judge {50e-6} 50e-6 0.10 0.05
} -returnCodes error -match glob -result {*at least 2*}

cleanupTests
