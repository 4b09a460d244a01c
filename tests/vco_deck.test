# tests of the oscillator deck in bench/vco.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench vco.tcl]

proc deck_lines {} {
    foreach {name value} {SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        set ::env($name) $value
    }
    split [vco::deck "* vco deck test"] \n
}

proc line_index {lines pattern} {
    lsearch -regexp $lines $pattern
}

test vco-deck-1 {the tuning source drives vcp, and vctrl is reached only through the filter} -body {
    set lines [deck_lines]
    set sources [lsearch -all -inline -regexp $lines {^v\S+ vctrl }]
    list [lindex [lsearch -inline -regexp $lines {^vctl }] 1] $sources \
        [lsearch -inline -regexp $lines {^xlpf }] [lsearch -inline -regexp $lines {^vpreset_en }]
} -result {vcp {} {xlpf vcp vctrl 0 lpf} {vpreset_en preset_en 0 0}}

test vco-deck-2 {the filter and preset come after the last driver, so no mismatch draw moves} -body {
    set lines [deck_lines]
    set driver [line_index $lines {^xi_hi }]
    list [expr {$driver > [line_index $lines {^xcore }]}] \
        [expr {[line_index $lines {^xlpf }] > $driver}] [expr {[line_index $lines {^xpre }] > $driver}]
} -result {1 1 1}

test vco-deck-3 {without a supply level the deck is not written} -body {
    unset -nocomplain ::env(SIGNOFF_VDD)
    vco::deck "* vco deck test"
} -returnCodes error -match glob -result {loop: SIGNOFF_VDD is not set*}

cleanupTests
