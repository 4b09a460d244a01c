# The agree bench's reference moved by two alters in one ngspice session: the second part,
# from characterise::reference_tail, takes over at its stop and the edges carry on past it.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root bench loop.tcl]

set runDir [makeDirectory reference_alter [temporaryDirectory]]
set env(SIGNOFF_DIR) $runDir
set env(SIGNOFF_VDD) 1.8

proc inverted {points} {
    set words {}
    foreach {t v} $points {
        lappend words $t [expr {1.8 - $v}]
    }
    return $words
}

test alter-1 {edges before and after the second alter sit where the moved reference puts them} -body {
    set opts [dict create late 1e-9 shift_at 183e-9 hold_at 24e-9 split 640e-9 limit 1.12e-6]
    set latency 150e-12
    set static 5e-12
    set shift [expr {$latency - $static - 1e-9}]
    set plain [inverted [loop::ref_pwl 1.8 1.12e-6 183e-9 0]]
    set first [inverted [loop::ref_pwl 1.8 640e-9 183e-9 $shift 24e-9 [expr {$latency - $static}]]]
    set deck [join [list "* reference alter" "vsrc a 0 pwl([join $plain { }])" "r1 a 0 1k" \
        ".tran 5p 1.12u 0 50p" ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" ".endc" ".end"] \n]
    set session [loop::session_open $deck reference]
    try {
        loop::session_do $session "stop when time > 22n"
        loop::session_do $session "run"
        loop::session_do $session "alter @vsrc\[pwl\] = \[ [join $first { }] \]"
        lassign [characterise::reference_tail $opts $latency $static] stop tail
        characterise::run_to $session $stop
        loop::session_do $session "alter @vsrc\[pwl\] = \[ [join $tail { }] \]"
        characterise::run_to $session 1.11e-6
        loop::session_do $session "wrdata [file join $runDir reference.txt] v(a)"
    } finally {
        loop::session_close $session
    }
    set data [measure::read_columns [file join $runDir reference.txt] {time v(a)}]
    set falls [measure::crossings [dict get $data time] [dict get $data v(a)] 0.9 fall]
    set expected {}
    for {set t 2e-9} {$t < 1.11e-6} {set t [expr {$t + 8e-9}]} {
        lappend expected [expr {$t >= 183e-9 ? $t + $shift : ($t >= 24e-9 ? $t + $latency - $static : $t)}]
    }
    set worst 0.0
    foreach a $falls b $expected {
        if {$a eq "" || $b eq ""} {
            error "[llength $falls] edges against [llength $expected]"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [llength $falls] [expr {$worst < 1e-13}]
} -result {139 1}

cleanupTests
