# tests of the edge band search in bench/loop.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loop.tcl]

# Band c makes f0 - step c at 0.85 V (bank {f0 step}). The tuning adds slope Hz/V within 0.1 V
# of 0.85 V and the edge slopes beyond.
proc tuning {v lowSlope slope highSlope} {
    if {$v > 0.95} {
        return [expr {$slope * 0.1 + $highSlope * ($v - 0.95)}]
    }
    if {$v < 0.75} {
        return [expr {-$slope * 0.1 + $lowSlope * ($v - 0.75)}]
    }
    return [expr {$slope * ($v - 0.85)}]
}

proc vmid_freqs {bank} {
    lassign $bank f0 step
    set freqs {}
    for {set c 0} {$c < 32} {incr c} {
        lappend freqs [expr {$f0 - $step * $c}]
    }
    return $freqs
}

# exact lock point and local slope of band c on the tuning above, by bisection
proc exact {bank slopes code centre} {
    lappend ::visited $code
    set goal [expr {4.0e9 - [lindex [vmid_freqs $bank] $code]}]
    set lo -2.0
    set hi 4.0
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[tuning $mid {*}$slopes] < $goal} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set v [expr {($lo + $hi) / 2}]
    set slope [expr {([tuning [expr {$v + 1e-4}] {*}$slopes] - [tuning [expr {$v - 1e-4}] {*}$slopes]) / 2e-4}]
    return [dict create code $code vctrl $v slope $slope]
}

proc pick {edge bank slopes} {
    set ::visited {}
    set point [loop::edge_band $edge [vmid_freqs $bank] 0.85 [lindex $slopes 1] [list exact $bank $slopes]]
    return [list [dict get $point code] [format %.3f [dict get $point vctrl]]]
}

test edge-1 {straight tuning: bands 10 and 14 lock nearest 0.40 and 1.05 V} -body {
    # band c locks at 0.85 + (0.02 c - 0.26) / 0.15 V: 9 at 0.317, 10 at 0.450, 14 at 0.983, 15 at 1.117
    list [pick low {4.26e9 20e6} {150e6 150e6 150e6}] [pick high {4.26e9 20e6} {150e6 150e6 150e6}]
} -result {{10 0.450} {14 0.983}}

test edge-2 {the middle band's slope misleads at both ends, and the walk corrects it} -body {
    # low end at 75 MHz/V: band 10 locks at 0.150 V, 11 at 0.417 V. High end at 300 MHz/V:
    # 15 at 1.033 V, 16 at 1.100 V. The middle slope alone would give 10 and 14.
    list [pick low {4.26e9 20e6} {75e6 150e6 300e6}] [pick high {4.26e9 20e6} {75e6 150e6 300e6}]
} -result {{11 0.417} {15 1.033}}

test edge-3 {the search measures few bands and never one twice} -body {
    pick low {4.26e9 20e6} {75e6 150e6 300e6}
    set low $::visited
    pick high {4.26e9 20e6} {75e6 150e6 300e6}
    list $low $::visited
} -result {{10 11} {14 15 16}}

test edge-4 {bands 0.8 V apart leave no band inside the limits, which fails} -body {
    # 120 MHz a code from 4.32 GHz at 150 MHz/V: band 2 locks at 0.317 V and band 3 at 1.117 V
    set bank {4.32e9 120e6}
    set slopes {150e6 150e6 150e6}
    list [catch {pick low $bank $slopes} a] $a [catch {pick high $bank $slopes} b] $b
} -match glob -result {1 {*no band locks inside 0.40-1.05 V for the low end (2 at 0.317 V, 3 at 1.117 V)} 1 {*high end (3 at 1.117 V, 2 at 0.317 V)}}

test edge-5 {an unknown end, a short frequency list or a falling slope fails} -body {
    set freqs [vmid_freqs {4.26e9 20e6}]
    list [catch {loop::edge_band middle $freqs 0.85 150e6 {exact {4.26e9 20e6} {1 1 1}}} a] $a \
        [catch {loop::edge_band low [lrange $freqs 0 30] 0.85 150e6 {exact {4.26e9 20e6} {1 1 1}}} b] $b \
        [catch {loop::edge_band high $freqs 0.85 -150e6 {exact {4.26e9 20e6} {1 1 1}}} c] $c
} -match glob -result {1 {*unknown window end*} 1 {*32 frequencies*} 1 {*not positive*}}

cleanupTests
