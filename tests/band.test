# tests of scripts/band.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts band.tcl]

# falling frequencies, 20 MHz a code from f0 at code 0
proc ramp {f0} {
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [expr {$f0 - $code * 20e6}]
    }
    return $freqs
}

test count-1 {4.0 GHz counts 384 in the 3.072 us window} -body {
    band::count 4.0e9
} -result 384

test count-2 {one count is 10.4 MHz: 3.99 GHz counts 383} -body {
    list [band::count 3.99e9] [band::count 4.0100e9] [band::count 2.0e9]
} -result {383 384 192}

test count-3 {a garbled or negative frequency fails} -body {
    list [catch {band::count nan} a] [catch {band::count -4e9} b] [catch {band::count 4e9x} c] $a
} -match glob -result {1 1 1 *not a positive number*}

test search-1 {the highest code still at or above 4.0 GHz} -body {
    # code c makes 4.26 - 0.02 c GHz: code 13 gives 4.00, code 14 3.98
    band::search [ramp 4.26e9]
} -result {13 0}

test search-2 {one step lower start moves the band down by one} -body {
    band::search [ramp 4.24e9]
} -result {12 0}

test search-3 {every band too slow ends in fail at code 0} -body {
    band::search [ramp 3.95e9]
} -result {0 1}

test search-4 {every band too fast ends at code 31, no fail} -body {
    band::search [ramp 5.0e9]
} -result {31 0}

test search-5 {a short list fails} -body {
    band::search {4e9 3.9e9}
} -returnCodes error -match glob -result {*32 frequencies*}

test search-6 {the MSB decision alone: only code 16 and up below target} -body {
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [expr {$code < 16 ? 4.1e9 : 3.9e9}]
    }
    band::search $freqs
} -result {15 0}

test window-1 {vctrl above the window steps to less capacitance} -body {
    list [band::window_step 13 1.0] [band::window_step 13 0.70] [band::window_step 13 0.85]
} -result {{12 0} {14 0} {13 0}}

test window-2 {a step past either end fails} -body {
    list [band::window_step 0 1.2] [band::window_step 31 0.5]
} -result {{0 1} {31 1}}

test window-3 {inside the edges by 1 mV no step} -body {
    list [band::window_step 13 0.974] [band::window_step 13 0.726]
} -result {{13 0} {13 0}}

cleanupTests
