# tests of the settling time from a fitted envelope (scripts/measure.tcl, model/characterise.tcl)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]

# Phase errors every 8 ns from 100 ns of a step response normalised to 1 ns at its first edge,
# a damped pair and a real pole, with a fixed pseudo-random noise of up to noise ns
proc ringing {decay period phase tail pole {noise 0} {count 120}} {
    set pair [expr {(1.0 - $tail) / cos($phase)}]
    set errors {}
    set seed 12345
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * 8e-9}]
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        set jitter [expr {$noise * (2.0 * $seed / 2147483648 - 1)}]
        set e [expr {$pair * exp(-$t / $decay) * cos(2 * acos(-1) * $t / $period + $phase) \
            + $tail * exp(-$t / $pole) + $jitter}]
        lappend errors [list [expr {100e-9 + $t}] [expr {$e * 1e-9}]]
    }
    return $errors
}

# The response's own envelope into 10 %, by bisection
proc true_settle {decay period phase tail pole} {
    set pair [expr {abs((1.0 - $tail) / cos($phase))}]
    set low 0.0
    set high 5e-6
    for {set i 0} {$i < 60} {incr i} {
        set t [expr {($low + $high) / 2}]
        if {$pair * exp(-$t / $decay) + abs($tail) * exp(-$t / $pole) > 0.1} {
            set low $t
        } else {
            set high $t
        }
    }
    return $high
}

proc columns {errors} {
    return [list [lmap pair $errors {lindex $pair 0}] [lmap pair $errors {lindex $pair 1}]]
}

proc apart {a b} {
    return [expr {abs($a - $b) / min($a, $b)}]
}

test envelope-1 {a response with a known envelope gives its settling time within 5 %} -body {
    set results {}
    foreach shape {{120e-9 600e-9 0.3 -0.04 780e-9} {150e-9 800e-9 0.3 -0.05 700e-9} {90e-9 700e-9 0.3 -0.06 780e-9}} {
        lassign [columns [ringing {*}$shape 0.002]] times values
        set f [measure::envelope_settle $times $values 100e-9 300e-9 1000e-9 0.1e-9]
        lappend results [expr {abs([dict get $f settle] / [true_settle {*}$shape] - 1) < 0.05}]
    }
    set results
} -result {1 1 1}

test envelope-2 {half the decay time reads far shorter, a negative step the same} -body {
    lassign [columns [ringing 150e-9 800e-9 0.3 -0.05 700e-9 0.002]] times values
    set slow [dict get [measure::envelope_settle $times $values 100e-9 300e-9 1000e-9 0.1e-9] settle]
    lassign [columns [ringing 75e-9 800e-9 0.3 -0.05 700e-9 0.002]] times values
    set fast [dict get [measure::envelope_settle $times $values 100e-9 300e-9 1000e-9 0.1e-9] settle]
    set negative [lmap v [lindex [columns [ringing 150e-9 800e-9 0.3 -0.05 700e-9 0.002]] 1] {expr {-$v}}]
    set mirrored [dict get [measure::envelope_settle $times $negative 100e-9 300e-9 1000e-9 0.1e-9] settle]
    list [expr {$fast < 0.7 * $slow}] [expr {abs($mirrored / $slow - 1) < 1e-6}] \
        [format %.0f [expr {$slow * 1e9}]]
} -result {1 1 406}

test envelope-3 {overshoots 1.5 % apart across the 10 % band read within 20 %, in both orders} -body {
    set low [ringing 81e-9 700e-9 0.3 -0.06 780e-9 0.002]
    set high [ringing 90e-9 700e-9 0.3 -0.06 780e-9 0.002]
    set figures {}
    foreach errors [list $low $high] {
        set crossing [characterise::step_figures $errors]
        set fitted [characterise::fitted_settle $errors 0.0]
        lappend figures [list [dict get $crossing overshoot] [dict get $crossing settle] [dict get $fitted settle]]
    }
    lassign $figures a b
    list [format %.2f [expr {100 * [lindex $a 0]}]] [format %.2f [expr {100 * [lindex $b 0]}]] \
        [expr {[apart [lindex $a 1] [lindex $b 1]] > 1.0}] \
        [expr {[apart [lindex $a 2] [lindex $b 2]] < 0.2}] [expr {[apart [lindex $b 2] [lindex $a 2]] < 0.2}]
} -result {9.36 10.84 1 1 1}

test envelope-4 {settling about a final error reads as the same response about zero} -body {
    set errors [ringing 120e-9 600e-9 0.3 -0.04 780e-9 0.002]
    set moved [lmap pair $errors {list [lindex $pair 0] [expr {[lindex $pair 1] - 30e-12}]}]
    set zero [dict get [characterise::fitted_settle $errors 0.0] settle]
    set about [dict get [characterise::fitted_settle $moved -30e-12] settle]
    list [expr {abs($about / $zero - 1) < 1e-6}] [expr {[dict get [characterise::fitted_settle $moved 0.0] settle] != $zero}]
} -result {1 1}

test envelope-5 {a short, garbled or disordered record fails} -body {
    set errors [ringing 120e-9 600e-9 0.3 -0.04 780e-9 0.002]
    lassign [columns $errors] times values
    set short [lrange $errors 0 99]
    list [catch {characterise::fitted_settle $short 0.0}] \
        [catch {characterise::fitted_settle [lrange $errors 0 2] 0.0}] \
        [catch {measure::envelope_settle $times [lreplace $values 60 60 nan] 100e-9 300e-9 1000e-9 0.1e-9}] \
        [catch {measure::envelope_settle $times [lreplace $values 60 60 x] 100e-9 300e-9 1000e-9 0.1e-9}] \
        [catch {measure::envelope_settle [lreplace $times 60 61 [lindex $times 61] [lindex $times 60]] $values 100e-9 300e-9 1000e-9 0.1e-9}] \
        [catch {measure::envelope_settle [lrange $times 0 end-1] $values 100e-9 300e-9 1000e-9 0.1e-9}] \
        [catch {characterise::fitted_settle $errors nan}] \
        [catch {measure::envelope_settle $times $values 100e-9 300e-9 1000e-9 0}]
} -result {1 1 1 1 1 1 1 1}

test envelope-6 {noise with no response, or a response still outside the band at the end, fails} -body {
    set seed 7
    set noise {}
    foreach pair [ringing 120e-9 600e-9 0.3 -0.04 780e-9] {
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        lappend noise [list [lindex $pair 0] [expr {0.5e-9 * (2.0 * $seed / 2147483648 - 1)}]]
    }
    set slow [ringing 120e-9 600e-9 0.3 -0.3 3e-6]
    list [catch {characterise::fitted_settle [lreplace $noise 0 0 {100e-9 1e-9}] 0.0} message] [string match {*misses the record*} $message] \
        [catch {characterise::fitted_settle $slow 0.0} message2] $message2
} -result {1 1 1 {measure: the fitted envelope is still outside the band at the record's end*}} -match glob

cleanupTests
