# tests of scripts/freq_step.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts osc_sweep.tcl]
source [file join $root scripts freq_step.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Differential tank voltage at 5 ps steps whose frequency is f0 (plus slope times t) up to
# tStep and then f0 + step (1 - share exp(-(t - tStep) / tau)), phase continuous. share and
# tau may be lists, one a mode.
proc step_wave {f0 step share tau tStep tEnd {slope 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set phase 0.4
    set dt 5e-12
    set n [expr {int(round($tEnd / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        lappend times $t
        lappend values [expr {0.8 * sin($phase)}]
        set f [expr {$f0 + $slope * $t}]
        if {$t > $tStep} {
            set rest 1.0
            foreach k $share tk $tau {
                set rest [expr {$rest - $k * exp(-($t - $tStep) / $tk)}]
            }
            set f [expr {$f + $step * $rest}]
        }
        set phase [expr {$phase + 2 * $pi * $f * $dt}]
    }
    return [list $times $values]
}

set opts {pre 40e-9 fast 4e-9 tau_min 1e-9 tau_max 400e-9}

proc step_figures {wave tStep tEnd opts} {
    lassign $wave times values
    lassign [freq_step::binned $times $values 0 $tEnd 2e-9] bt bf
    freq_step::figures $bt $bf $tStep $opts
}

# bins on the case waveform: 4.0 GHz to 5 ns, then 3.9 GHz
test binned-1 {bins on either side of a frequency change read each frequency} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    lassign [freq_step::binned [dict get $data time] [dict get $data vd] 0 10e-9 1e-9] ts fs
    list [llength $fs] [near [lindex $fs 1] 4.0e9 1e6] [near [lindex $fs 3] 4.0e9 1e6] \
        [near [lindex $fs 6] 3.9e9 1e6] [near [lindex $fs 8] 3.9e9 1e6]
} -result {10 1 1 1 1}

test binned-2 {a bin with too few crossings fails} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    freq_step::binned [dict get $data time] [dict get $data vd] 0 10e-9 0.4e-9
} -returnCodes error -match glob -result {*rising crossings in the bin*}

test binned-3 {a garbled waveform file fails} -body {
    measure::read_columns [file join $cases osc_garbled.txt] {time vd}
} -returnCodes error -match glob -result {*fields*}

test binned-4 {a window with no whole bin fails} -body {
    freq_step::binned {0 1e-9} {-1 1} 0 1e-9 2e-9
} -returnCodes error -match glob -result {*no whole bin*}

# the whole step: 3 MHz, a fifth of it through 30 ns
test figures-1 {final step, slow share, time constant and t95 of a known response} -body {
    set f [step_figures [step_wave 4e9 3e6 0.2 30e-9 50e-9 300e-9] 50e-9 300e-9 $opts]
    # slow share still to come 4 ns after the step: 0.2 exp(-4/30); t95 = 30 ln 4 ns
    list [near [dict get $f final] 3e6 0.03e6] [near [dict get $f tau] 30e-9 1.5e-9] \
        [near [dict get $f slow_share] [expr {0.2 * exp(-4.0 / 30)}] 0.01] \
        [near [dict get $f t95] [expr {30e-9 * log(4)}] 1.5e-9] [expr {[dict get $f fit_rms] < 0.01}]
} -result {1 1 1 1 1}

test figures-2 {a falling step reads negative with the same shares and times} -body {
    set f [step_figures [step_wave 4e9 -3e6 0.2 30e-9 50e-9 300e-9] 50e-9 300e-9 $opts]
    list [near [dict get $f final] -3e6 0.03e6] [near [dict get $f tau] 30e-9 1.5e-9] \
        [near [dict get $f t95] [expr {30e-9 * log(4)}] 1.5e-9]
} -result {1 1 1}

test figures-3 {twice the time constant and twice the step read as such} -body {
    set f [step_figures [step_wave 4e9 6e6 0.2 60e-9 50e-9 450e-9] 50e-9 450e-9 $opts]
    list [near [dict get $f final] 6e6 0.06e6] [near [dict get $f tau] 60e-9 3e-9] \
        [near [dict get $f t95] [expr {60e-9 * log(4)}] 1.5e-9]
} -result {1 1 1}

test figures-4 {a step with no slow part settles at once} -body {
    set f [step_figures [step_wave 4e9 3e6 0.0 30e-9 50e-9 150e-9] 50e-9 150e-9 $opts]
    list [near [dict get $f final] 3e6 0.03e6] [expr {abs([dict get $f slow_share]) < 0.01}] \
        [expr {[dict get $f t95] < 2e-9}]
} -result {1 1 1}

test figures-5 {a baseline that drifts by a fifth of the step over the run fails} -body {
    step_figures [step_wave 4e9 3e6 0.2 30e-9 50e-9 300e-9 [expr {0.6e6 / 250e-9}]] 50e-9 300e-9 $opts
} -returnCodes error -match glob -result {*baseline drifts*}

test figures-6 {a run too short for its slow part fails} -body {
    step_figures [step_wave 4e9 3e6 0.3 300e-9 50e-9 200e-9] 50e-9 200e-9 \
        {pre 40e-9 fast 4e-9 tau_min 1e-9 tau_max 100e-9}
} -returnCodes error -match glob -result {*too short*}

test figures-7 {a missing option fails} -body {
    step_figures [step_wave 4e9 3e6 0.2 30e-9 50e-9 100e-9] 50e-9 100e-9 {pre 40e-9 fast 4e-9 tau_min 1e-9}
} -returnCodes error -match glob -result {*tau_max is missing*}

test figures-8 {no step at all fails} -body {
    step_figures [step_wave 4e9 0.0 0.2 30e-9 50e-9 150e-9] 50e-9 150e-9 $opts
} -returnCodes error -match glob -result {*scatter*}

# a fast return and an overshoot that comes back, as the AAC gives
test figures-9 {two modes of either sign read with their shares and time constants} -body {
    set f [step_figures [step_wave 4e9 3e6 {0.15 -0.05} {10e-9 100e-9} 50e-9 550e-9] 50e-9 550e-9 $opts]
    lassign [dict get $f modes] fastMode slowMode
    list [llength [dict get $f modes]] [near [dict get $f final] 3e6 0.015e6] \
        [near [lindex $fastMode 0] 0.15 0.01] [near [lindex $fastMode 1] 10e-9 1e-9] \
        [near [lindex $slowMode 0] -0.05 0.005] [near [lindex $slowMode 1] 100e-9 10e-9] \
        [near [dict get $f slow_share] [expr {0.15 * exp(-0.4) - 0.05 * exp(-0.04)}] 0.01] \
        [near [dict get $f tau] 10e-9 1e-9]
} -result {2 1 1 1 1 1 1 1}

test figures-10 {with the slow mode the larger, tau is its time constant} -body {
    set f [step_figures [step_wave 4e9 3e6 {0.05 0.15} {10e-9 100e-9} 50e-9 750e-9] 50e-9 750e-9 $opts]
    list [llength [dict get $f modes]] [near [dict get $f final] 3e6 0.015e6] [near [dict get $f tau] 100e-9 10e-9]
} -result {2 1 1}

test figures-11 {one mode is kept where a second gains nothing} -body {
    set f [step_figures [step_wave 4e9 3e6 0.2 30e-9 50e-9 300e-9] 50e-9 300e-9 $opts]
    list [llength [dict get $f modes]] [near [lindex [dict get $f modes] 0 0] 0.2 0.01]
} -result {1 1}

test figures-14 {a second mode beyond the run is left to the one-mode fit} -body {
    set f [step_figures [step_wave 4e9 3e6 {0.15 0.02} {10e-9 3e-6} 50e-9 550e-9] 50e-9 550e-9 $opts]
    list [llength [dict get $f modes]] [near [dict get $f tau] 10e-9 1.5e-9] [near [dict get $f final] 3e6 0.06e6]
} -result {1 1 1}

test figures-15 {two near-equal modes of opposite sign are not kept} -body {
    # a step with one 20 ns mode and bin noise of 1 % of the step
    set times {}
    set freqs {}
    for {set i 0} {$i <= 600} {incr i} {
        lappend times [expr {$i * 1e-9}]
        set noise [expr {0.01 * 3e6 * sin($i * 2.399)}]
        lappend freqs [expr {$i > 100 ? 3e6 * (1 - 0.03 * exp(-($i - 100) / 20.0)) + $noise : $noise}]
    }
    set f [freq_step::figures $times $freqs 100e-9 [dict merge $opts {floor 1e3}]]
    set sizes [lmap mode [dict get $f modes] {expr {abs([lindex $mode 0]) < 1}}]
    list [near [dict get $f final] 3e6 0.03e6] [expr {[lsearch $sizes 0] < 0}]
} -result {1 1}

# bins of a twin-subtracted run: exactly zero before a 3 kHz step
proc zero_bins {} {
    set times {}
    set freqs {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend freqs [expr {$i > 50 ? 3e3 * (1 - 0.2 * exp(-($i - 50) / 30.0)) : 0.0}]
    }
    return [list $times $freqs]
}

test figures-12 {a zero baseline reads against the given floor} -body {
    set f [freq_step::figures {*}[zero_bins] 50e-9 [dict merge $opts {floor 100.0}]]
    near [dict get $f final] 3e3 30
} -result 1

test figures-13 {a step under ten times the given floor fails} -body {
    freq_step::figures {*}[zero_bins] 50e-9 [dict merge $opts {floor 1e3}]
} -returnCodes error -match glob -result {*scatter*}

# the exponential fit alone
test fit-1 {an exact exponential comes back} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i < 50} {incr i} {
        set x [expr {$i * 2e-9}]
        lappend xs $x
        lappend ys [expr {5.0 - 2.0 * exp(-$x / 17e-9)}]
    }
    lassign [freq_step::fit_exponential $xs $ys 1e-9 1e-6] a b tau rms
    list [near $a 5.0 1e-4] [near $b 2.0 1e-4] [near $tau 17e-9 0.05e-9] [expr {$rms < 1e-4}]
} -result {1 1 1 1}

test fit-2 {too few points fail} -body {
    freq_step::fit_exponential {0 1 2} {1 2 3} 1 10
} -returnCodes error -match glob -result {*four points*}

test fit-3 {a reversed time constant range fails} -body {
    freq_step::fit_exponential {0 1 2 3} {1 2 3 4} 10 1
} -returnCodes error -match glob -result {*not increasing*}

# two modes: a fast return and a slow one, in either order of size and with either sign
proc two_modes {a b1 tau1 b2 tau2} {
    set xs {}
    set ys {}
    for {set i 4} {$i <= 500} {incr i} {
        set x [expr {$i * 1e-9}]
        lappend xs $x
        lappend ys [expr {$a - $b1 * exp(-$x / $tau1) - $b2 * exp(-$x / $tau2)}]
    }
    return [list $xs $ys]
}

test two-1 {two exact modes come back} -body {
    lassign [freq_step::fit_two {*}[two_modes 5.0 1.5 8e-9 0.5 150e-9] 1e-9 500e-9] a b1 tau1 b2 tau2 rms
    list [near $a 5.0 0.01] [near $b1 1.5 0.03] [near $tau1 8e-9 0.2e-9] [near $b2 0.5 0.01] \
        [near $tau2 150e-9 5e-9] [expr {$rms < 1e-3}]
} -result {1 1 1 1 1 1}

test two-2 {the larger share on the slow mode reads as such} -body {
    lassign [freq_step::fit_two {*}[two_modes 5.0 0.5 8e-9 1.5 150e-9] 1e-9 500e-9] a b1 tau1 b2 tau2
    list [near $a 5.0 0.01] [near $b1 0.5 0.02] [near $tau1 8e-9 0.4e-9] [near $b2 1.5 0.01] [near $tau2 150e-9 3e-9]
} -result {1 1 1 1 1}

test two-3 {a slow mode of the other sign reads negative} -body {
    lassign [freq_step::fit_two {*}[two_modes 5.0 1.5 8e-9 -0.4 150e-9] 1e-9 500e-9] a b1 tau1 b2 tau2
    list [near $a 5.0 0.01] [near $b1 1.5 0.03] [near $b2 -0.4 0.01] [near $tau2 150e-9 5e-9]
} -result {1 1 1 1}

test two-4 {too few points fail} -body {
    freq_step::fit_two {0 1 2 3 4} {1 2 3 4 5} 1 10
} -returnCodes error -match glob -result {*six points*}

test two-5 {a reversed time constant range fails} -body {
    freq_step::fit_two {0 1 2 3 4 5} {1 2 3 4 5 6} 10 1
} -returnCodes error -match glob -result {*not increasing*}

# band choice: f = 1 / (2 pi sqrt(L (c0 + code dc))), with L 1.1 nH, for 4.0 GHz at code 12.3
proc band_freq {code} {
    set c0 [expr {1.0 / ((2 * acos(-1) * 4.0e9) ** 2 * 1.1e-9) - 12.3 * 15e-15}]
    expr {1.0 / (2 * acos(-1) * sqrt(1.1e-9 * ($c0 + $code * 15e-15)))}
}

test band-1 {the code nearest 4.0 GHz comes back} -body {
    freq_step::band_for {0 16 31} [lmap c {0 16 31} {band_freq $c}] 4.0e9
} -result 12

test band-2 {the codes may come in any order} -body {
    freq_step::band_for {31 0 16} [lmap c {31 0 16} {band_freq $c}] 4.0e9
} -result 12

test band-3 {a target beyond the range fails} -body {
    freq_step::band_for {0 16 31} [lmap c {0 16 31} {band_freq $c}] 5.0e9
} -returnCodes error -match glob -result {*beyond the codes' range*}

test band-4 {a garbled frequency fails} -body {
    freq_step::band_for {0 16 31} {4.3e9 nan 3.7e9} 4.0e9
} -returnCodes error -match glob -result {*not a positive number*}

cleanupTests
