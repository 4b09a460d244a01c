# tests of model/kvco.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model kvco.tcl]

# Tanh tuning curve whose local slope is 200 MHz/V at 0.35 V and 84 MHz/V at 1.35 V, while
# its chord over the window is 152 MHz/V.
proc tanh_curve {v {f0 3.9e9}} {
    return [expr {$f0 + 201.381e6 * tanh(($v - 0.343151) / 1.006859)}]
}

proc tanh_slope {v} {
    return [expr {201.381e6 / 1.006859 / cosh(($v - 0.343151) / 1.006859) ** 2}]
}

proc sweep {start step count {f0 3.9e9}} {
    set volts {}
    set freqs {}
    for {set i 0} {$i < $count} {incr i} {
        set v [expr {$start + $i * $step}]
        lappend volts $v
        lappend freqs [tanh_curve $v $f0]
    }
    return [list $volts $freqs]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) < $tolerance}]
}

test slope-1 {nine points over the window: 200 and 84 MHz/V at the ends, not the 152 chord} -body {
    lassign [sweep 0.35 0.125 9] volts freqs
    set chord [expr {([lindex $freqs end] - [lindex $freqs 0]) / 1.0 / 1e6}]
    set low [expr {[kvco::local_slope $volts $freqs 0.35] / 1e6}]
    set high [expr {[kvco::local_slope $volts $freqs 1.35] / 1e6}]
    list [near $chord 152 0.002] [near $low 200 0.01] [near $high 84 0.01]
} -result {1 1 1}

test slope-2 {three points 50 mV apart give the slope at their centre} -body {
    set result {}
    foreach centre {0.4 0.85 1.3} {
        lassign [sweep [expr {$centre - 0.05}] 0.05 3] volts freqs
        lappend result [near [kvco::local_slope $volts $freqs $centre] [tanh_slope $centre] 0.002]
    }
    set result
} -result {1 1 1}

test slope-3 {a curve twice as steep gives twice the slope} -body {
    lassign [sweep 0.35 0.125 9] volts freqs
    set doubled {}
    foreach f $freqs {
        lappend doubled [expr {2 * $f}]
    }
    expr {[kvco::local_slope $volts $doubled 0.9] / [kvco::local_slope $volts $freqs 0.9]}
} -result 2.0

test lock-1 {lock point and slope where the curve crosses 4.0 GHz} -body {
    # f0 places 4.0 GHz at 0.9 V
    set f0 [expr {4.0e9 - 201.381e6 * tanh((0.9 - 0.343151) / 1.006859)}]
    lassign [sweep 0.35 0.125 9 $f0] volts freqs
    lassign [kvco::lock_point $volts $freqs 4.0e9] v slope
    list [expr {abs($v - 0.9) < 1e-4}] [near $slope [tanh_slope 0.9] 0.01]
} -result {1 1}

test lock-2 {a lock point near each end of the window} -body {
    set result {}
    foreach v0 {0.37 1.33} {
        set f0 [expr {4.0e9 - 201.381e6 * tanh(($v0 - 0.343151) / 1.006859)}]
        lassign [sweep 0.35 0.125 9 $f0] volts freqs
        lassign [kvco::lock_point $volts $freqs 4.0e9] v slope
        lappend result [expr {abs($v - $v0) < 1e-3}] [near $slope [tanh_slope $v0] 0.02]
    }
    set result
} -result {1 1 1 1}

test lock-3 {a band that never reaches the target gives no lock point} -body {
    lassign [sweep 0.35 0.125 9 3.5e9] volts freqs
    kvco::lock_point $volts $freqs 4.0e9
} -result {}

test lock-4 {a falling curve fails} -body {
    lassign [sweep 0.35 0.125 9 3.9e9] volts freqs
    kvco::lock_point $volts [lreverse $freqs] 4.0e9
} -returnCodes error -match glob -result {*not monotonic*}

test garbled-1 {missing, unequal, unsorted or non-numeric points fail} -body {
    lassign [sweep 0.35 0.125 9] volts freqs
    list [catch {kvco::local_slope {} {} 0.85}] \
        [catch {kvco::local_slope [lrange $volts 0 1] [lrange $freqs 0 1] 0.85}] \
        [catch {kvco::local_slope $volts [lrange $freqs 1 end] 0.85}] \
        [catch {kvco::local_slope [lreverse $volts] $freqs 0.85}] \
        [catch {kvco::local_slope $volts [lreplace $freqs 3 3 nan] 0.85}] \
        [catch {kvco::local_slope $volts [lreplace $freqs 3 3 4.0e9x] 0.85}] \
        [catch {kvco::lock_point $volts [lreplace $freqs 3 3 {}] 4.0e9}]
} -result {1 1 1 1 1 1 1}

test frequency-1 {4 GHz edges give 4 GHz, and only the edges inside the window count} -body {
    set edges {}
    for {set i 0} {$i < 100} {incr i} {
        lappend edges [expr {$i * 250e-12}]
    }
    # a stray edge after the window must not count
    lappend edges 100e-9
    list [near [kvco::frequency $edges 1e-9 20e-9] 4.0e9 1e-9] \
        [near [kvco::frequency [lmap e $edges {expr {2 * $e}}] 1e-9 40e-9] 2.0e9 1e-9]
} -result {1 1}

test frequency-2 {fewer than three edges or a garbled edge fails} -body {
    list [catch {kvco::frequency {1e-9 1.25e-9} 0 2e-9}] [catch {kvco::frequency {} 0 1}] \
        [catch {kvco::frequency {1e-9 x 1.5e-9} 0 2e-9}]
} -result {1 1 1}

cleanupTests
