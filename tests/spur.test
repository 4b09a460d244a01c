# tests of scripts/spur.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spur.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# sampled function of time on [0, length] every step
proc wave {body step length} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $length * (1 + 1e-12)} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

set pi [expr {acos(-1)}]

# frequency
test frequency-1 {4.0 GHz from a sine sampled at 10 ps} -body {
    lassign [wave {expr {0.4 * sin(2 * acos(-1) * 4e9 * $t + 0.7)}} 10e-12 10e-9] t v
    near [spur::frequency $t $v 1e-9 9e-9] 4e9 2e5
} -result 1

test frequency-2 {a window without edges fails} -body {
    lassign [wave {expr {0.4}} 10e-12 2e-9] t v
    spur::frequency $t $v 0 2e-9
} -returnCodes error -match glob -result {*0 rising zero crossings*}

# local_slope
test slope-1 {150 MHz/V from readings 15 MHz apart over 0.1 V} -body {
    near [spur::local_slope 3.9925e9 4.0075e9 3.9925e9 0.05] 150e6 1e-3
} -result 1

test slope-2 {a linear drift between the readings cancels} -body {
    # the frequency drifts 2 MHz a reading; the true slope is 150 MHz/V
    near [spur::local_slope 3.9925e9 4.0095e9 3.9965e9 0.05] 150e6 1e-3
} -result 1

test slope-3 {a falling curve gives a negative slope} -body {
    expr {[spur::local_slope 4.0075e9 3.9925e9 4.0075e9 0.05] < 0}
} -result 1

test slope-4 {a step that is not positive fails} -body {
    spur::local_slope 4e9 4e9 4e9 0
} -returnCodes error -match glob -result {*must be positive*}

# harmonic: 1 mV at 125 MHz, 0.3 mV at 250 MHz, on a 0.85 V level
test harmonic-1 {each harmonic of a known ripple} -body {
    lassign [wave {expr {0.85 + 1e-3 * cos(2 * acos(-1) * 125e6 * $t + 0.4) + 0.3e-3 * sin(2 * acos(-1) * 250e6 * $t)}} 5e-12 32e-9] t v
    list [near [spur::harmonic $t $v 4e-9 8e-9 3 1] 1e-3 1e-6] \
         [near [spur::harmonic $t $v 4e-9 8e-9 3 2] 0.3e-3 1e-6] \
         [near [spur::harmonic $t $v 4e-9 8e-9 3 3] 0 1e-6]
} -result {1 1 1}

test harmonic-2 {a drift of 1 mV a period leaves the ripple unchanged} -body {
    lassign [wave {expr {0.85 + 1e-3 * $t / 8e-9 + 0.2e-3 * sin(2 * acos(-1) * 125e6 * $t)}} 5e-12 32e-9] t v
    near [spur::harmonic $t $v 4e-9 8e-9 3 1] 0.2e-3 2e-6
} -result 1

test harmonic-3 {a narrow pulse train: 2 fref Q for each harmonic} -body {
    # 20 ps pulses of 1 V every 8 ns: a mean of 2.5 mV, harmonics of 5 mV
    lassign [wave {expr {fmod($t + 0.5e-12, 8e-9) < 20e-12 ? 1.0 : 0.0}} 1e-12 32e-9] t v
    list [near [spur::harmonic $t $v 0 8e-9 4 1] 5e-3 1e-4] [near [spur::harmonic $t $v 0 8e-9 4 2] 5e-3 1e-4]
} -result {1 1}

test harmonic-3b {the phasor keeps the phase, and its sign} -body {
    lassign [wave {expr {0.85 + 1e-3 * cos(2 * acos(-1) * 125e6 * $t + 0.4)}} 5e-12 32e-9] t v
    lassign [spur::phasor $t $v 0 8e-9 3 1] re im
    list [near $re [expr {1e-3 * cos(0.4)}] 1e-6] [near $im [expr {-1e-3 * sin(0.4)}] 1e-6]
} -result {1 1}

test harmonic-4 {one period is too few} -body {
    lassign [wave {expr {0.85}} 5e-12 16e-9] t v
    spur::harmonic $t $v 0 8e-9 1 1
} -returnCodes error -match glob -result {*two periods or more*}

test harmonic-5 {a coarse waveform is too few samples} -body {
    lassign [wave {expr {0.85}} 2e-9 32e-9] t v
    spur::harmonic $t $v 0 8e-9 3 1
} -returnCodes error -match glob -result {*too few for harmonic 1}

# net_charges: 200 uA for 100 ps each period, then -200 uA for 50 ps
test charges-1 {charge of each period, with its sign} -body {
    lassign [wave {expr {fmod($t, 8e-9) < 100e-12 ? 200e-6 : (fmod($t, 8e-9) < 150e-12 ? -200e-6 : 0.0)}} 1e-12 24e-9] t i
    set charges [spur::net_charges $t $i 0 8e-9 2]
    list [llength $charges] [near [lindex $charges 0] 10e-15 0.3e-15] [near [lindex $charges 1] 10e-15 0.3e-15]
} -result {2 1 1}

# static_offset
test offset-1 {zero of the charge between two shifts} -body {
    # 200 uA of gain, zero at 5 ps
    near [spur::static_offset -20e-12 -5e-15 20e-12 3e-15] 5e-12 1e-16
} -result 1

test offset-2 {the same zero from the points in the other order} -body {
    near [spur::static_offset 20e-12 3e-15 -20e-12 -5e-15] 5e-12 1e-16
} -result 1

test offset-3 {a charge that falls as fb gets later fails} -body {
    spur::static_offset -20e-12 5e-15 20e-12 -3e-15
} -returnCodes error -match glob -result {*wrong way}

test offset-4 {equal skews fail} -body {
    spur::static_offset 1e-12 1e-15 1e-12 2e-15
} -returnCodes error -match glob -result {*both points*}

# pulse_width: 150 ps pulses on a 1.8 V clock, the first 400 ps long
proc pulses {} {
    wave {
        foreach p {{1e-9 400e-12} {9e-9 150e-12} {17e-9 150e-12} {25e-9 150e-12}} {
            lassign $p rise width
            if {$t >= $rise && $t < $rise + $width} {return 1.8}
        }
        return 0.0
    } 1e-12 30e-9
}

test width-1 {median width of the pulses in the window} -body {
    lassign [pulses] t v
    near [spur::pulse_width $t $v 0.9 0 30e-9] 150e-12 2e-12
} -result 1

test width-2 {only pulses that start in the window} -body {
    lassign [pulses] t v
    near [spur::pulse_width $t $v 0.9 0 5e-9] 400e-12 2e-12
} -result 1

test width-3 {a pulse with no end fails} -body {
    spur::pulse_width {0 1e-9 2e-9 3e-9} {0 1.8 1.8 1.8} 0.9 0 3e-9
} -returnCodes error -match glob -result {*has no falling edge}

test width-4 {no pulse in the window fails} -body {
    lassign [pulses] t v
    spur::pulse_width $t $v 0.9 27e-9 30e-9
} -returnCodes error -match glob -result {*no pulse starts*}

# dbc
test dbc-1 {150 MHz/V and 100 uV at 125 MHz: 20 log10(6e-5)} -body {
    near [spur::dbc 150e6 100e-6 125e6] -84.437 0.001
} -result 1

test dbc-2 {ten times the ripple is 20 dB more} -body {
    near [expr {[spur::dbc 150e6 1e-3 125e6] - [spur::dbc 150e6 100e-6 125e6]}] 20.0 1e-9
} -result 1

test dbc-3 {a ripple of zero fails} -body {
    spur::dbc 150e6 0 125e6
} -returnCodes error -match glob -result {*must all be positive}

# sample point
test sample-1 {gap of the sample point at the bound to the worst measured spur: 20 log10(8/4.8)} -body {
    near [spur::sample_check {0.35 {kvco 100e6 ripple 100e-6} 0.85 {kvco 150e6 ripple 80e-6}} 0.35 200e6 125e6 3.0] 4.437 0.001
} -result 1

test sample-2 {the same gap with the points in the other order} -body {
    near [spur::sample_check {0.85 {kvco 150e6 ripple 80e-6} 0.35 {kvco 100e6 ripple 100e-6}} 0.35 200e6 125e6 3.0] 4.437 0.001
} -result 1

test sample-3 {a sample point 11.6 dB under the worst fails} -body {
    spur::sample_check {0.35 {kvco 190e6 ripple 400e-6} 0.85 {kvco 100e6 ripple 100e-6}} 0.85 200e6 125e6 3.0
} -returnCodes error -match glob -result {*0.85 at the bound lies 11.6 dB under*}

test sample-4 {a measured Kvco at the bound fails} -body {
    spur::sample_check {0.35 {kvco 100e6 ripple 100e-6} 1.35 {kvco 210e6 ripple 10e-6}} 0.35 200e6 125e6 3.0
} -returnCodes error -match glob -result {*210.0 MHz/V at vctrl 1.35 reaches the bound*}

test sample-5 {a missing sample point fails} -body {
    spur::sample_check {0.85 {kvco 150e6 ripple 80e-6}} 0.35 200e6 125e6 3.0
} -returnCodes error -match glob -result {*no ripple at the sample point 0.35}

cleanupTests
