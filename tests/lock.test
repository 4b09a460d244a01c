# tests of the band choice in bench/lock.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lock.tcl]

set fitTt [model::read_fit [file join $root tests cases fit_tt.txt]]

# Linear varactor share of -0.009/GHz^2 a volt and a bank step of 0.0015/GHz^2 a code.
# Band 10 makes 4.042 GHz at vmid and needs 0.706 V, below the window; band 11 makes
# 3.994 GHz and needs 0.872 V.
proc linear_fit {a0} {
    set volts {0.35 0.475 0.6 0.725 0.85 0.975 1.1 1.225 1.35}
    return [dict create vdd 1.8 a0 $a0 bits {0.0015 0.003 0.006 0.012 0.024} volts $volts \
        share [lmap v $volts {expr {-0.009 * ($v - 0.85)}}]]
}

test lock-1 {band 0 of the tt table runs at 1/sqrt(a0), and every bit lowers the frequency} -body {
    set freqs [lock::band_freqs $fitTt]
    set falling 1
    foreach a [lrange $freqs 0 end-1] b [lrange $freqs 1 end] {
        if {$b >= $a} {set falling 0}
    }
    list [llength $freqs] [format %.4f [expr {[lindex $freqs 0] / 1e9}]] $falling
} -result {32 4.2845 1}

test lock-2 {tt table: the search takes band 12, which locks inside the window} -body {
    set choice [lock::choose_band $fitTt]
    list [dict get $choice searched] [dict get $choice code] [format %.3f [dict get $choice vctrl]]
} -result {12 12 0.752}

test lock-3 {a band below the window steps to the next code, which locks above vmid} -body {
    set choice [lock::choose_band [linear_fit 0.0462]]
    list [dict get $choice searched] [dict get $choice code] [format %.4f [dict get $choice vctrl]]
} -result {10 11 0.8722}

test lock-4 {lock vctrl of both bands read on the linear curve, and the ends for bands outside it} -body {
    set fit [linear_fit 0.0462]
    list [format %.4f [lock::lock_vctrl $fit 10]] [format %.4f [lock::lock_vctrl $fit 11]] \
        [lock::lock_vctrl $fit 0] [lock::lock_vctrl $fit 31]
} -result {0.7056 0.8722 0.35 1.35}

test lock-5 {no band reaching 4.0 GHz at vmid fails} -body {
    lock::choose_band [linear_fit 0.07]
} -returnCodes error -match glob -result {*band search fails*}

test lock-6 {a varactor sweep shorter than its volts fails} -body {
    set fit [linear_fit 0.0462]
    dict set fit share [lrange [dict get $fit share] 0 end-1]
    lock::choose_band $fit
} -returnCodes error -match glob -result {*pairs*}

test lock-7 {the run line names the corner and the model} -body {
    lock::run_name ss
} -match glob -result {settling run, behavioural oscillator and dividers (model/vco.va fitted at ss), transistor *}

cleanupTests
