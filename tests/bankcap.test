# tests of scripts/bankcap.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bankcap.tcl]
set cases [file join $root tests cases]

proc figures_of {name} {
    set data [bankcap::read_log [file join $::cases $name]]
    set r [bankcap::figures [dict get $data low] [dict get $data high]]
    list [format %.2f [dict get $r overlap_min_pct]] [dict get $r overlap_code] \
        [dict get $r cdiff_min_ff] [dict get $r cdiff_max_ff]
}

test read-1 {both ends in code order} -body {
    set data [bankcap::read_log [file join $cases bankcap_log.txt]]
    list [llength [dict get $data low]] [lindex [dict get $data low] 0] \
        [lindex [dict get $data high] 31]
} -result {32 1300.00 1540.00}

test overlap-1 {100 fF ranges, 10 fF steps and one 40 fF step: 60 % at code 15} -body {
    figures_of bankcap_log.txt
} -result {60.00 15 1200.0 1640.0}

test overlap-2 {the same lines in reverse order give the same figures} -body {
    figures_of bankcap_reversed.txt
} -result {60.00 15 1200.0 1640.0}

test read-2 {a missing code fails} -body {
    bankcap::read_log [file join $cases bankcap_short.txt]
} -returnCodes error -match glob -result {*no capacitance for code 31 at vctrl 1.35*}

test read-3 {a garbled capacitance fails} -body {
    bankcap::read_log [file join $cases bankcap_garbled.txt]
} -returnCodes error -match glob -result {*"nan" at code 8*}

test read-4 {a missing log fails} -body {
    bankcap::read_log [file join $cases nofile.txt]
} -returnCodes error -match glob -result {*nofile.txt*}

cleanupTests
