# tests of scripts/pump_lock.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts pump_lock.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# charge a period of a pump with UP and DN gains, locked at offset
proc charge {skew up down offset} {
    set e [expr {$skew - $offset}]
    expr {$e >= 0 ? $up * $e : $down * $e}
}

# pulses of a given height and width after each edge, 1 ps samples, as {times values}
proc pulse_train {edges widths height length} {
    set times {}
    set values {}
    for {set i 0} {$i <= round($length / 1e-12)} {incr i} {
        set t [expr {$i * 1e-12}]
        set v 0.0
        foreach e $edges w $widths {
            if {$t >= $e && $t < $e + $w} {
                set v $height
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

set period 8e-9
set skews {-75e-12 125e-12 -275e-12 325e-12 -475e-12}

# skews
test skews-1 {fb late reads positive and fb early negative} -body {
    lmap s [pump_lock::skews {10e-9 18e-9 26e-9} {10.2e-9 17.7e-9 26e-9} $period] {format %.0f [expr {$s * 1e12}]}
} -result {200 -300 0}

test skews-2 {a missing fb edge, or none at all, fails} -body {
    list [catch {pump_lock::skews {10e-9 18e-9 26e-9} {10.2e-9 26e-9} $period}] \
        [catch {pump_lock::skews {10e-9} {} $period}]
} -result {1 1}

# charges: current pulses of 100 uA after each ref edge, 150 ps and 300 ps wide
test charges-1 {the charge of each period from known pulses} -body {
    lassign [pulse_train {10e-9 18e-9} {150e-12 300e-12} 100e-6 30e-9] t i
    lmap q [pump_lock::charges $t $i {10e-9 18e-9} $period 2e-9] {format %.2f [expr {$q * 1e15}]}
} -result {15.00 30.00}

test charges-2 {an early pulse counts in its own period, and a sink reads negative} -body {
    lassign [pulse_train {9.6e-9 18e-9} {200e-12 200e-12} -100e-6 30e-9] t i
    lmap q [pump_lock::charges $t $i {10e-9 18e-9} $period 2e-9] {format %.2f [expr {$q * 1e15}]}
} -result {-20.00 -20.00}

test charges-3 {a period past the run's end, or a garbled current, fails} -body {
    lassign [pulse_train {10e-9} {150e-12} 100e-6 20e-9] t i
    list [catch {pump_lock::charges $t $i {10e-9 18e-9} $period 2e-9}] \
        [catch {pump_lock::charges $t [lreplace $i 5 5 nan] {10e-9} $period 2e-9}]
} -result {1 1}

# crossing: the balance point from the neighbours across it
test crossing-1 {a known offset comes back, in either order of skews} -body {
    set near {-50e-12 0 50e-12 -200e-12 200e-12 -400e-12 400e-12}
    set charges [lmap s $near {charge $s 140e-6 140e-6 -12e-12}]
    list [format %.2f [expr {[pump_lock::crossing $near $charges] * 1e12}]] \
        [format %.2f [expr {[pump_lock::crossing [lreverse $near] [lreverse $charges]] * 1e12}]]
} -result {-12.00 -12.00}

test crossing-1b {with UP 25 % over DN the kink moves it by under 3 ps, not by the bracket} -body {
    set near {-50e-12 0 50e-12 -200e-12 200e-12}
    set charges [lmap s $near {charge $s 150e-6 120e-6 -12e-12}]
    near [pump_lock::crossing $near $charges] -12e-12 3e-12
} -result 1

test crossing-2 {only the bracketing pair counts, so a bent outer point moves nothing} -body {
    set near {-50e-12 0 50e-12 400e-12}
    set charges [lmap s $near {charge $s 140e-6 140e-6 30e-12}]
    lset charges 3 [expr {[lindex $charges 3] / 2}]
    format %.2f [expr {[pump_lock::crossing $near $charges] * 1e12}]
} -result {30.00}

test crossing-3 {no sign change, a pump pushing the wrong way, or a garbled charge fails} -body {
    set near {-50e-12 0 50e-12}
    list [catch {pump_lock::crossing $near {1e-15 2e-15 3e-15}}] \
        [catch {pump_lock::crossing $near {3e-15 0 -3e-15}}] \
        [catch {pump_lock::crossing $near {-1e-15 nan 3e-15}}] \
        [catch {pump_lock::crossing $near {-1e-15 3e-15}}]
} -result {1 1 1 1}

# stored: charge on the pump's own capacitance, from vcp's change over each period
test stored-1 {a known ramp gives cout times the change, rising and falling} -body {
    set times {}
    set vcp {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend vcp [expr {$t < 15e-9 ? 0.85 + 1e6 * $t : 0.865 - 1e6 * ($t - 15e-9)}]
    }
    lmap q [pump_lock::stored $times $vcp {6e-9 22e-9} $period 2e-9 0.3e-12] {format %.2f [expr {$q * 1e15}]}
} -result {2.40 -2.40}

test stored-2 {a negative capacitance, a garbled vcp or a period past the run fails} -body {
    set times {0 10e-9 20e-9}
    set vcp {0.8 0.9 1.0}
    list [catch {pump_lock::stored $times $vcp {6e-9} $period 2e-9 -1e-13}] \
        [catch {pump_lock::stored $times {0.8 nan 1.0} {6e-9} $period 2e-9 1e-13}] \
        [catch {pump_lock::stored $times $vcp {16e-9} $period 2e-9 1e-13}]
} -result {1 1 1}

# gains
test gains-1 {unequal gains and the offset come back} -body {
    set charges [lmap s $skews {charge $s 150e-6 120e-6 -60e-12}]
    set g [pump_lock::gains $skews $charges]
    list [near [dict get $g up] 150e-6 1e-9] [near [dict get $g down] 120e-6 1e-9] \
        [near [dict get $g offset] -60e-12 1e-14] [near [dict get $g zero] [expr {150e-6 * 60e-12}] 1e-19]
} -result {1 1 1 1}

test gains-2 {the sides swap with the gains, whatever the order of the skews} -body {
    set charges [lmap s $skews {charge $s 120e-6 150e-6 -60e-12}]
    set g [pump_lock::gains [lreverse $skews] [lreverse $charges]]
    list [near [dict get $g up] 120e-6 1e-9] [near [dict get $g down] 150e-6 1e-9]
} -result {1 1}

test gains-3 {an offset with fb late gives zero on DN's side} -body {
    set charges [lmap s $skews {charge $s 150e-6 120e-6 40e-12}]
    set g [pump_lock::gains $skews $charges]
    list [near [dict get $g offset] 40e-12 1e-14] [near [dict get $g zero] [expr {-120e-6 * 40e-12}] 1e-19]
} -result {1 1}

test gains-4 {a pump that pushes the wrong way, no sign change, or one point a side, fails} -body {
    set charges [lmap s $skews {charge $s 150e-6 120e-6 -60e-12}]
    list [catch {pump_lock::gains $skews [lmap q $charges {expr {-$q}}]}] \
        [catch {pump_lock::gains $skews [lmap q $charges {expr {abs($q) + 1e-15}}]}] \
        [catch {pump_lock::gains {-75e-12 125e-12 -275e-12} [lmap s {-75e-12 125e-12 -275e-12} {charge $s 150e-6 120e-6 -60e-12}]}]
} -result {1 1 1}

test gains-5 {a missing or garbled charge fails} -body {
    set charges [lmap s $skews {charge $s 150e-6 120e-6 -60e-12}]
    list [catch {pump_lock::gains $skews [lrange $charges 1 end]}] \
        [catch {pump_lock::gains $skews [lreplace $charges 2 2 nan]}] \
        [catch {pump_lock::gains $skews [lreplace $charges 2 2 {}]}]
} -result {1 1 1}

# reset pulse: UP 200 ps longer than DN in one period, DN 100 ps longer in the next
test reset-1 {the shorter pulse of each period, in both orders} -body {
    lassign [pulse_train {10e-9 18e-9} {400e-12 210e-12} 1.8 30e-9] t up
    lassign [pulse_train {10.2e-9 17.9e-9} {200e-12 310e-12} 1.8 30e-9] t dn
    set reset [pump_lock::reset_pulse $t $up $dn 0.9 {10e-9 18e-9} $period 2e-9]
    near $reset 205e-12 2e-12
} -result 1

test reset-2 {a period without a DN pulse, or a garbled UP, fails} -body {
    lassign [pulse_train {10e-9 18e-9} {400e-12 210e-12} 1.8 30e-9] t up
    lassign [pulse_train {10.2e-9} {200e-12} 1.8 30e-9] t dn
    list [catch {pump_lock::reset_pulse $t $up $dn 0.9 {10e-9 18e-9} $period 2e-9}] \
        [catch {pump_lock::reset_pulse $t [lreplace $up 3 3 nan] $dn 0.9 {10e-9} $period 2e-9}]
} -result {1 1}

test read-1 {a run file with a garbled row fails} -body {
    measure::read_columns [file join $root tests cases pump_lock_garbled.txt] {time ref fb up dn vctrl icp}
} -returnCodes error -match glob -result {*non-numeric*}

cleanupTests
