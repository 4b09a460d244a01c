# tests of scripts/measure.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

proc all_near {as bs {tolerance 1e-15}} {
    if {[llength $as] != [llength $bs]} {
        return 0
    }
    foreach a $as b $bs {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    return 1
}

# read_columns
test read-1 {columns come back by name, in the order asked} -body {
    set data [measure::read_columns [file join $cases columns.txt] {c time a}]
    list [dict keys $data] [dict get $data a] [dict get $data c] [dict get $data time]
} -result {{c time a} {1.0 1.5 2.0} {3e-3 4e-3 5e-3} {0 1e-9 2e-9}}

test read-2 {a missing file fails} -body {
    measure::read_columns [file join $cases nofile.txt] {time a}
} -returnCodes error -match glob -result {measure: no such file: *nofile.txt}

test read-3 {a missing column fails and names it} -body {
    measure::read_columns [file join $cases columns.txt] {time a vx}
} -returnCodes error -match glob -result {*has no column "vx"*}

test read-4 {a field that is not a number fails} -body {
    measure::read_columns [file join $cases lock_garbled.txt] {time ref}
} -returnCodes error -match glob -result {*line 161 has a non-numeric field "1.2x-3"}

test read-5 {a short row fails} -body {
    measure::read_columns [file join $cases cycles_garbled.txt] {time ref}
} -returnCodes error -match glob -result {*line 161 has 6 fields, expected 7}

test read-6 {one row is too few} -body {
    measure::read_columns [file join $cases columns_one_row.txt] {time a}
} -returnCodes error -match glob -result {*has 1 rows, at least 2 are needed}

test read-7 {nan is not a number} -body {
    measure::read_columns [file join $cases columns_nan.txt] {time a}
} -returnCodes error -match glob -result {*line 3 has a non-numeric field "nan"}

# crossings on a trapezoid: 0 V to 2 V over 1 ns, level 0.5 V
set wave(t) {0 1 2 3 4 5 6 7 8}
set wave(v) {0 0 2 2 0 0 2 2 0}

test crossings-1 {rising crossings a quarter of the way up each ramp} -body {
    all_near [measure::crossings $wave(t) $wave(v) 0.5 rise] {1.25 5.25}
} -result 1

test crossings-2 {falling crossings three quarters of the way along each ramp} -body {
    all_near [measure::crossings $wave(t) $wave(v) 0.5 fall] {3.75 7.75}
} -result 1

test crossings-3 {a level reached and left again counts once} -body {
    measure::crossings {0 1 2 3} {0 1 1 2} 1 rise
} -result {1.0}

test crossings-4 {only rise or fall} -body {
    measure::crossings $wave(t) $wave(v) 0.5 up
} -returnCodes error -match glob -result {*must be rise or fall*}

# phase_errors
test phase-1 {signed errors to the nearest fb edge, fb late is positive} -body {
    all_near [measure::phase_errors {10 20 30} {2 10.5 19.7 30.2 40}] {0.5 -0.3 0.2} 1e-12
} -result 1

test phase-2 {no fb edge fails} -body {
    measure::phase_errors {10 20} {}
} -returnCodes error -match glob -result {*no feedback edges*}

# worst_abs, in both orders
test worst-1 {largest magnitude, negative last} -body {
    measure::worst_abs {1 2 -3}
} -result 3

test worst-2 {largest magnitude, negative first} -body {
    measure::worst_abs {-3 2 1}
} -result 3

test worst-3 {largest magnitude, positive before a smaller negative} -body {
    list [measure::worst_abs {5e-12 -4e-12}] [measure::worst_abs {-4e-12 5e-12}]
} -result {5e-12 5e-12}

test worst-4 {an empty list fails} -body {
    measure::worst_abs {}
} -returnCodes error -match glob -result {*empty*}

# settle_time
test settle-1 {time of the last edge outside the limit} -body {
    measure::settle_time {1 2 3 4 5} {50 -30 10 -25 5} 20
} -result 4

test settle-2 {the same errors reversed in sign and order of size} -body {
    measure::settle_time {1 2 3 4 5} {-25 10 -30 50 5} 20
} -result 4

test settle-3 {within the limit throughout gives the first time} -body {
    measure::settle_time {1 2 3} {5 -5 1} 20
} -result 1

test settle-4 {still outside at the last edge fails} -body {
    measure::settle_time {1 2 3} {5 -5 21} 20
} -returnCodes error -match glob -result {*still 21*}

# cycle_counts
test cycles-1 {an edge on a boundary belongs to the later period} -body {
    measure::cycle_counts {0.5 1 1.5 2 2.5 3 3.5} {1 2 3.2}
} -result {2 3}

test cycles-2 {one fb edge is too few} -body {
    measure::cycle_counts {0.5 1} {1}
} -returnCodes error -match glob -result {*two feedback edges*}

# mid_boundaries
test boundaries-1 {a VCO edge on either side of fb by 1 ps gives the same boundaries and counts} -body {
    set vco {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9}
    set before [measure::mid_boundaries $vco {2.001e-9 5.999e-9 9e-9}]
    set after [measure::mid_boundaries $vco {1.999e-9 6.001e-9 9e-9}]
    list [all_near $before {1.5e-9 5.5e-9 8.5e-9}] [all_near $after $before] \
        [measure::cycle_counts $vco $before] [measure::cycle_counts $vco {2.001e-9 5.999e-9 9e-9}] \
        [measure::cycle_counts $vco {1.999e-9 6.001e-9 9e-9}]
} -result {1 1 {4 3} {3 3} {5 2}}

test boundaries-2 {uneven VCO edges: the boundary halves the gap before the nearest edge} -body {
    all_near [measure::mid_boundaries {0 1e-9 3e-9 4e-9} {2.9e-9 3.8e-9}] {2e-9 3.5e-9}
} -result 1

test boundaries-3 {a fb edge nearest the first VCO edge takes the gap after it} -body {
    all_near [measure::mid_boundaries {1e-9 3e-9 4e-9} {0.8e-9 3.9e-9}] {0 3.5e-9}
} -result 1

test boundaries-4 {fewer than two VCO edges fail} -body {
    measure::mid_boundaries {1e-9} {0.8e-9}
} -returnCodes error -match glob -result {*two VCO edges*}

# correction_sign
test sign-1 {late fb with vctrl rising is a correction} -body {
    measure::correction_sign 1e-10 0.01
} -result 1

test sign-2 {late fb with vctrl falling is not} -body {
    measure::correction_sign 1e-10 -0.01
} -result 0

test sign-3 {early fb with vctrl falling is a correction} -body {
    measure::correction_sign -1e-10 -0.01
} -result 1

test sign-4 {early fb with vctrl rising is not} -body {
    measure::correction_sign -1e-10 0.01
} -result 0

test sign-5 {no vctrl change fails} -body {
    measure::correction_sign 1e-10 0
} -returnCodes error -match glob -result {*undefined*}

test sign-6 {no phase error fails} -body {
    measure::correction_sign 0.0 0.01
} -returnCodes error -match glob -result {*undefined*}

# average_power: current 1, 1, 3, 3, 1 A at 0 to 4 s, 2 V
test power-1 {whole waveform} -body {
    measure::average_power {0 1 2 3 4} {1 1 3 3 1} 2.0 0 4
} -result 4.0

test power-2 {a window starting and ending inside ramps} -body {
    near [measure::average_power {0 1 2 3 4} {1 1 3 3 1} 2.0 1.5 3.5] 5.5 1e-12
} -result 1

test power-3 {a window past the waveform fails} -body {
    measure::average_power {0 1 2} {1 1 1} 2.0 0 3
} -returnCodes error -match glob -result {*outside the waveform*}

# duty: high from 1 to 4 of each 10, ramps of 0.2 centred on the edges
set square(t) {}
set square(v) {}
foreach start {0 10 20 30} {
    lappend square(t) [expr {$start + 0.9}] [expr {$start + 1.1}] [expr {$start + 3.9}] [expr {$start + 4.1}]
    lappend square(v) 0 1 1 0
}

test duty-1 {30 percent high, not 70} -body {
    near [measure::duty $square(t) $square(v) 0.5 0 40] 30.0 1e-9
} -result 1

test duty-2 {one rising edge in the window fails} -body {
    measure::duty $square(t) $square(v) 0.5 0 10.5
} -returnCodes error -match glob -result {*two rising edges*}

# frequency
set sine(t) {}
set sine(v) {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 1e-12}]
    lappend sine(t) $t
    lappend sine(v) [expr {sin(2 * 3.141592653589793 * 4.0e9 * $t + 0.3)}]
}

test frequency-1 {a 4 GHz sine over a window of 1.5 ns} -body {
    near [measure::frequency $sine(t) $sine(v) 0.2e-9 1.7e-9] 4.0e9 2e6
} -result 1

test frequency-2 {only crossings inside the window count} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        lappend values [expr {$t < 2e-9 ? sin(2 * 3.141592653589793 * 2.0e9 * $t + 0.3) : sin(2 * 3.141592653589793 * 4.0e9 * $t + 0.3)}]
    }
    list [near [measure::frequency $times $values 0 1.99e-9] 2.0e9 2e6] \
        [near [measure::frequency $times $values 2.01e-9 4e-9] 4.0e9 2e6]
} -result {1 1}

test frequency-3 {a window with two crossings fails} -body {
    measure::frequency $sine(t) $sine(v) 0.2e-9 0.6e-9
} -returnCodes error -match glob -result {*three rising crossings*found 2}

# target_vctrl
test target-1 {vctrl and slope for 4.0 GHz between two points} -body {
    lassign [measure::target_vctrl 0.85 4.02e9 0.75 4.005e9 4.0e9] v slope
    list [near $v [expr {0.85 - 0.02e9 / 150e6}] 1e-9] [near $slope 150e6 1]
} -result {1 1}

test target-2 {the points in either order give the same answer} -body {
    lassign [measure::target_vctrl 0.75 4.005e9 0.85 4.02e9 4.0e9] v slope
    list [near $v [expr {0.85 - 0.02e9 / 150e6}] 1e-9] [near $slope 150e6 1]
} -result {1 1}

test target-3 {a target above the points extrapolates upward} -body {
    lassign [measure::target_vctrl 0.85 3.99e9 0.95 4.00e9 4.01e9] v slope
    near $v 1.05 1e-9
} -result 1

test target-4 {equal frequencies or a garbled value fail} -body {
    list [catch {measure::target_vctrl 0.85 4e9 0.75 4e9 4e9} a] $a \
        [catch {measure::target_vctrl 0.85 nan 0.75 4e9 4e9} b] $b
} -match glob -result {1 {*no slope*} 1 {*is not a number}}

# first_edge_error
test first-edge-1 {fb 60 ps late, and 96 ps early} -body {
    set refs {2e-9 10e-9 18e-9 26e-9}
    list [near [measure::first_edge_error $refs {1e-9 18.06e-9 26.06e-9} 6e-9] 60e-12 1e-18] \
        [near [measure::first_edge_error $refs {17.904e-9 25.904e-9} 6e-9] -96e-12 1e-18]
} -result {1 1}

test first-edge-2 {edges before t0 are skipped} -body {
    near [measure::first_edge_error {2e-9 10e-9 18e-9} {3e-9 9.5e-9 18.474e-9} 10e-9] 474e-12 1e-18
} -result 1

test first-edge-3 {no feedback edge after t0 fails} -body {
    measure::first_edge_error {2e-9 10e-9} {3e-9} 6e-9
} -returnCodes error -match glob -result {*no feedback edge after*}

# phase_drift
test drift-1 {0.1 ps a cycle gives 1 ps over ten cycles, either sign} -body {
    set up {}
    set down {}
    for {set k 0} {$k < 30} {incr k} {
        lappend up [expr {(5.0 + 0.1 * $k) * 1e-12}]
        lappend down [expr {(5.0 - 0.1 * $k) * 1e-12}]
    }
    list [near [measure::phase_drift $up] 1e-12 1e-18] [near [measure::phase_drift $down] -1e-12 1e-18]
} -result {1 1}

test drift-2 {alternating ripple on a flat error does not count as drift} -body {
    set errors {}
    for {set k 0} {$k < 20} {incr k} {
        lappend errors [expr {(3.0 + ($k % 2 ? 0.5 : -0.5)) * 1e-12}]
    }
    expr {abs([measure::phase_drift $errors]) < 0.35e-12}
} -result 1

test drift-3 {only the last ten errors count} -body {
    set errors {50e-12 40e-12 30e-12}
    for {set k 0} {$k < 10} {incr k} {
        lappend errors [expr {$k * 0.2e-12}]
    }
    near [measure::phase_drift $errors] 2e-12 1e-18
} -result 1

test drift-4 {nine errors or a garbled one fail} -body {
    list [catch {measure::phase_drift {1 2 3 4 5 6 7 8 9}} a] $a \
        [catch {measure::phase_drift {1 2 3 4 5 6 7 8 9 x}} b] $b
} -match glob -result {1 {*ten errors, got 9} 1 {*"x" is not a number}}

cleanupTests
