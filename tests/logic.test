# tests of bench/logic.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench logic.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

# checks print, so their output is swallowed and the result kept
proc quiet_check {values key condition} {
    set logic::failures 0
    set ok [logic::check $values test $key $condition]
    return [list $ok $logic::failures]
}

test measures-1 {echoed measures come back by name, ngspice's own lines ignored} -body {
    set values [logic::measures [read_case logic_measures.txt]]
    list [lsort [dict keys $values]] [dict get $values band_cold] [dict get $values t_lock]
} -result {{band_cold drop_early lock_cold t_lock} 1.300000e+01 2.132000e-05}

test measures-2 {garbled values are left out} -body {
    dict keys [logic::measures [read_case logic_garbled.txt]]
} -result {}

test measures-3 {an error line voids the run} -body {
    logic::measures [read_case logic_error.txt]
} -returnCodes error -match glob -result {*unknown subckt*}

test check-1 {a check passes and fails on its condition} -body {
    set values [logic::measures [read_case logic_measures.txt]]
    list [quiet_check $values lock_cold {$x > 0.5}] [quiet_check $values drop_early {$x > 0.5}]
} -output * -match glob -result {{1 0} {0 1}}

test check-2 {a missing or garbled measure fails its check} -body {
    set values [logic::measures [read_case logic_garbled.txt]]
    list [quiet_check $values lock_cold {$x > 0.5}] [quiet_check $values band_cold {$x > 0}]
} -output * -match glob -result {{0 1} {0 1}}

test expected-1 {the nominal table ends on band 13 and the shifted one fails} -body {
    list [logic::expected 0] [lindex [logic::expected $logic::fail_shift] 1]
} -result {{13 0} 1}

test expected-2 {a table 40 MHz higher moves the band up by two} -body {
    lindex [logic::expected 40e6] 0
} -result 15

test pwl-1 {a level from time zero, then steps of 100 ps at the given microseconds} -body {
    list [logic::pwl {{0 1} {2.5 0}}] [logic::pwl {{1 1}}]
} -result {{pwl(0 1 2.5e-06 1 2.5001e-06 0)} {pwl(0 0 1e-06 0 1.0001e-06 1)}}

test pwl-2 {a bus is split MSB first} -body {
    logic::bus_pwl 2 {{1 2} {2 1}}
} -result {{pwl(0 0 1e-06 0 1.0001e-06 1 2e-06 1 2.0001e-06 0)} {pwl(0 0 1e-06 0 1.0001e-06 0 2e-06 0 2.0001e-06 1)}}

cleanupTests
