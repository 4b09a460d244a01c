# tests of scripts/osc_sweep.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts osc_sweep.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# f(v) samples of a curve given as an expression in v
proc curve {body} {
    set vs {0.35 0.6 0.85 1.1 1.35}
    set fs {}
    foreach v $vs {
        lappend fs [expr $body]
    }
    return [list $vs $fs]
}

# Gray order and the sweep schedule
test gray-1 {three bits in reflected Gray order} -body {
    osc_sweep::gray_order 3
} -result {0 1 3 2 6 7 5 4}

test gray-2 {every step of the five-bit order toggles one bit, and every code comes once} -body {
    set codes [osc_sweep::gray_order 5]
    set single 1
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set d [expr {$a ^ $b}]
        if {$d & ($d - 1)} {set single 0}
    }
    list $single [llength [lsort -integer -unique $codes]]
} -result {1 32}

test schedule-1 {each window opens after the settling of the bit that toggled} -body {
    osc_sweep::schedule {0 1 3 2} 8 {2 3} 1
} -result {19 {{0 8 9} {1 11 12} {3 15 16} {2 18 19}}}

test schedule-2 {a step of two bits fails} -body {
    osc_sweep::schedule {0 3} 8 {2 3} 1
} -returnCodes error -match glob -result {*does not toggle exactly one bit*}

test schedule-3 {a bit with no settling time fails} -body {
    osc_sweep::schedule {0 4} 8 {2 3} 1
} -returnCodes error -match glob -result {*no settling time for bit 2*}

test pwl-1 {a set bit drives the inverter input low, and the change follows the window} -body {
    osc_sweep::bit_pwl {{0 8 9} {1 11 12} {3 15 16} {2 18 19}} 0 1.8 0.1
} -result {0 1.8 9 1.8 9.1 0.0 16 0.0 16.1 1.8}

test pwl-2 {a bit that never changes stays at one level} -body {
    osc_sweep::bit_pwl {{0 8 9} {1 11 12}} 3 1.8 0.1
} -result {0 1.8}

# frequency from the case waveform: 4.0 GHz to 5 ns, then 3.9 GHz
test frequency-1 {4.0 GHz and 3.9 GHz come back within 0.1 MHz} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    set t [dict get $data time]
    set v [dict get $data vd]
    set a [osc_sweep::frequency $t $v 1e-9 4.5e-9]
    set b [osc_sweep::frequency $t $v 5.5e-9 9.5e-9]
    list [near $a 4.0e9 1e5] [near $b 3.9e9 1e5]
} -result {1 1}

test frequency-2 {a short window of three rising crossings still gives 4.0 GHz} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    near [osc_sweep::frequency [dict get $data time] [dict get $data vd] 1e-9 1.8e-9] 4.0e9 1e6
} -result 1

test frequency-3 {falling crossings are not counted: an inverted wave gives the same frequency} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    set inverted {}
    foreach v [dict get $data vd] {lappend inverted [expr {-$v}]}
    near [osc_sweep::frequency [dict get $data time] $inverted 1e-9 4.5e-9] 4.0e9 1e5
} -result 1

test frequency-4 {a window with too few crossings fails} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    osc_sweep::frequency [dict get $data time] [dict get $data vd] 1e-9 1.4e-9
} -returnCodes error -match glob -result {*at least 3 are needed*}

test frequency-5 {a window past the end of the run fails} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    osc_sweep::frequency [dict get $data time] [dict get $data vd] 20e-9 30e-9
} -returnCodes error -match glob -result {*0 rising crossings*}

test frequency-6 {a garbled run file fails before any frequency is taken} -body {
    measure::read_columns [file join $cases osc_garbled.txt] {time vd}
} -returnCodes error -match glob -result {*has 2 fields, expected 3*}

test running-1 {a running oscillator gives its frequency and peak swing} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    lassign [osc_sweep::running_frequency [dict get $data time] [dict get $data vd] 1e-9 4.5e-9 0.2] f peak
    list [near $f 4.0e9 1e5] [format %.2f $peak]
} -result {1 0.80}

test running-2 {a swing under the floor fails, though its zero crossings still give a frequency} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    osc_sweep::running_frequency [dict get $data time] [dict get $data vd] 1e-9 4.5e-9 0.9
} -returnCodes error -match glob -result {*swing 0.800 V*not running*}

test start-1 {the AAC starts 1.45 V below the supply} -body {
    list [format %.2f [osc_sweep::aac_start 1.8]] [format %.2f [osc_sweep::aac_start 1.71]]
} -result {0.35 0.26}

# band figures: code order, band 0 fastest
test bands-1 {least overlap, its pair, and the span} -body {
    # bands 0 and 1 share 80 MHz of 100; bands 1 and 2 share 30 of the narrower 50
    set fLow  {4.00e9 3.98e9 3.90e9}
    set fHigh {4.10e9 4.08e9 3.95e9}
    set r [osc_sweep::band_figures $fLow $fHigh]
    list [dict get $r f_low] [dict get $r f_high] [format %.3f [dict get $r overlap_min_pct]] \
        [dict get $r overlap_pair]
} -result {3900000000.0 4100000000.0 -60.000 {1 2}}

test bands-2 {the same bands in the other order pick the other pair} -body {
    set fLow  {3.90e9 3.98e9 4.00e9}
    set fHigh {3.95e9 4.08e9 4.10e9}
    set r [osc_sweep::band_figures $fLow $fHigh]
    list [format %.3f [dict get $r overlap_min_pct]] [dict get $r overlap_pair]
} -result {-60.000 {0 1}}

test bands-3 {overlap is a share of the narrower band, not the wider} -body {
    # band 0 spans 200 MHz, band 1 spans 100 MHz inside it: 100 %
    set r [osc_sweep::band_figures {3.9e9 3.95e9} {4.1e9 4.05e9}]
    format %.3f [dict get $r overlap_min_pct]
} -result 100.000

test bands-4 {ends given the other way round give the same figures} -body {
    set a [osc_sweep::band_figures {4.00e9 3.98e9 3.90e9} {4.10e9 4.08e9 3.95e9}]
    set b [osc_sweep::band_figures {4.10e9 4.08e9 3.95e9} {4.00e9 3.98e9 3.90e9}]
    expr {$a eq $b}
} -result 1

test bands-5 {unequal lists, a garbled value and a band that does not tune all fail} -body {
    list [catch {osc_sweep::band_figures {4e9 3.9e9} {4.1e9}} a] \
        [catch {osc_sweep::band_figures {4e9 nan} {4.1e9 4.0e9}} b] \
        [catch {osc_sweep::band_figures {4e9 3.9e9} {4.1e9 3.9e9}} c] $c
} -result {1 1 1 {osc_sweep: code 1 does not tune}}

# vctrl for a frequency, and the local slope
test vctrl-1 {a straight 150 MHz/V curve: 4.0 GHz at 1.0167 V} -body {
    lassign [curve {3.9e9 + 150e6 * ($v - 0.35)}] vs fs
    lassign [osc_sweep::vctrl_for $vs $fs 4.0e9] v inside
    list [format %.5f $v] $inside
} -result {1.01667 1}

test vctrl-2 {a parabola comes back exactly, between samples} -body {
    lassign [curve {3.9e9 + 200e6 * ($v - 0.35) - 50e6 * ($v - 0.35) ** 2}] vs fs
    # f = 4.0 GHz where 200 x - 50 x^2 = 100 (MHz), x = v - 0.35
    set x [expr {(200 - sqrt(200 * 200 - 4 * 50 * 100)) / 100.0}]
    lassign [osc_sweep::vctrl_for $vs $fs 4.0e9] v inside
    near $v [expr {0.35 + $x}] 1e-9
} -result 1

test vctrl-3 {a falling curve is solved too} -body {
    lassign [curve {4.1e9 - 150e6 * ($v - 0.35)}] vs fs
    format %.5f [lindex [osc_sweep::vctrl_for $vs $fs 4.05e9] 0]
} -result 0.68333

test vctrl-4 {past the last sample the end slope extends the curve, flagged outside} -body {
    lassign [curve {3.9e9 + 100e6 * ($v - 0.35)}] vs fs
    lassign [osc_sweep::vctrl_for $vs $fs 4.01e9] v inside
    list [format %.4f $v] $inside
} -result {1.4500 0}

test vctrl-5 {below the first sample too} -body {
    lassign [curve {3.9e9 + 100e6 * ($v - 0.35)}] vs fs
    lassign [osc_sweep::vctrl_for $vs $fs 3.89e9] v inside
    list [format %.4f $v] $inside
} -result {0.2500 0}

test vctrl-6 {far outside the curve fails} -body {
    lassign [curve {3.9e9 + 100e6 * ($v - 0.35)}] vs fs
    osc_sweep::vctrl_for $vs $fs 4.2e9
} -returnCodes error -match glob -result {*outside the sampled curve*}

test vctrl-7 {a curve that turns back fails} -body {
    osc_sweep::vctrl_for {0.35 0.6 0.85} {3.9e9 4.0e9 3.95e9} 3.97e9
} -returnCodes error -match glob -result {*not monotonic*}

test vctrl-8 {a missing frequency fails} -body {
    osc_sweep::vctrl_for {0.35 0.6 0.85} {3.9e9 {} 4.0e9} 3.95e9
} -returnCodes error -match glob -result {*not a voltage and a positive frequency*}

test value-1 {the curve value of a parabola is exact between samples, and a sample is itself} -body {
    lassign [curve {3.9e9 + 200e6 * ($v - 0.35) - 50e6 * ($v - 0.35) ** 2}] vs fs
    list [format %.1f [expr {[osc_sweep::curve_value $vs $fs 0.705] / 1e6}]] \
        [format %.1f [expr {[osc_sweep::curve_value $vs $fs 0.85] / 1e6}]]
} -result {3964.7 3987.5}

test value-2 {vctrl_for undoes curve_value on a curve no parabola fits} -body {
    lassign [curve {4.0e9 + 100e6 * tanh(($v - 0.6) / 0.5)}] vs fs
    set f [osc_sweep::curve_value $vs $fs 0.704]
    format %.6f [lindex [osc_sweep::vctrl_for $vs $fs $f] 0]
} -result 0.704000

test slope-1 {the slope of a parabola is exact anywhere} -body {
    lassign [curve {3.9e9 + 200e6 * ($v - 0.35) - 50e6 * ($v - 0.35) ** 2}] vs fs
    list [format %.3f [expr {[osc_sweep::local_slope $vs $fs 0.5] / 1e6}]] \
        [format %.3f [expr {[osc_sweep::local_slope $vs $fs 1.3] / 1e6}]]
} -result {185.000 105.000}

test slope-2 {on a tanh curve, 200 and 84 MHz/V come back within 10 %, not the 152 of the chord} -body {
    # 100 MHz tanh of width 0.5 V centred at 0.6 V: 200 MHz/V at 0.6 V, 84 MHz/V at 1.1 V
    lassign [curve {4.0e9 + 100e6 * tanh(($v - 0.6) / 0.5)}] vs fs
    set a [expr {[osc_sweep::local_slope $vs $fs 0.6] / 1e6}]
    set b [expr {[osc_sweep::local_slope $vs $fs 1.1] / 1e6}]
    list [expr {abs($a / 200.0 - 1) < 0.1}] [expr {abs($b / 84.0 - 1) < 0.1}]
} -result {1 1}

# drift: linear 150 MHz/V curves, 15 MHz faster at 27 C and 30 MHz faster at 125 C than at -40 C
proc drift_curves {} {
    set curves [dict create]
    foreach {temp offset} {-40 0 27 15e6 125 30e6} {
        dict set curves $temp [lindex [curve "3.9e9 + $offset + 150e6 * (\$v - 0.35)"] 1]
    }
    return $curves
}

test drift-1 {chosen cold: lock points fall with temperature, the low start sets the minimum} -body {
    set vs [lindex [curve 0] 0]
    set r [osc_sweep::drift_figures $vs [drift_curves] -40 {0.705 0.995} 4.0e9]
    set lock {}
    dict for {temp v} [dict get $r lock] {lappend lock [format %.4f $v]}
    list $lock [format %.4f [dict get $r vmin]] [format %.4f [dict get $r vmax]] \
        [format %.1f [expr {[dict get $r kvco 27] / 1e6}]]
} -result {{1.0167 0.9167 0.8167} 0.5050 0.9950 150.0}

test drift-2 {chosen hot, the same curves: the high start sets the maximum at -40 C} -body {
    set vs [lindex [curve 0] 0]
    set r [osc_sweep::drift_figures $vs [drift_curves] 125 {0.705 0.995} 4.0e9]
    list [format %.4f [dict get $r vmin]] [format %.4f [dict get $r vmax]] [llength [dict get $r starts]]
} -result {0.7050 1.1950 6}

test drift-3 {no curve at the choosing temperature fails} -body {
    set vs [lindex [curve 0] 0]
    osc_sweep::drift_figures $vs [dict remove [drift_curves] 125] 125 {0.705 0.995} 4.0e9
} -returnCodes error -match glob -result {*no curve at the choosing temperature 125*}

test drift-4 {a lock point far outside the curves fails} -body {
    # 300 MHz faster hot: the cold lock points sit 2 V away
    set curves [drift_curves]
    dict set curves 125 [lindex [curve {4.2e9 + 150e6 * ($v - 0.35)}] 1]
    osc_sweep::drift_figures [lindex [curve 0] 0] $curves 125 {0.705 0.995} 4.0e9
} -returnCodes error -match glob -result {*outside the sampled curve*}

# settled AAC state from a pre-run, and the swing window
proc waveform {body} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr $body]
    }
    return [list $times $values]
}

test settled-1 {a rising exponential gives its end value 0.45 V and the 90 mV still to come} -body {
    lassign [waveform {0.45 - 0.2 * exp(-$t / 150e-9)}] times values
    lassign [osc_sweep::settled_value $times $values 120e-9 40e-9] v step
    list [near $v 0.45 1e-6] [format %.4f $step]
} -result {1 0.0902}

test settled-2 {a falling exponential with another time constant comes back too} -body {
    lassign [waveform {0.53 + 0.1 * exp(-$t / 60e-9)}] times values
    lassign [osc_sweep::settled_value $times $values 120e-9 40e-9] v step
    list [near $v 0.53 1e-6] [expr {$step < 0}]
} -result {1 1}

test settled-3 {a flat waveform gives its value, nothing to come} -body {
    lassign [waveform {0.37}] times values
    osc_sweep::settled_value $times $values 120e-9 40e-9
} -result {0.37 0.0}

test settled-4 {a ringing waveform gives its last mean, not an extrapolation} -body {
    lassign [waveform {0.45 + 0.02 * cos(2 * acos(-1) * $t / 80e-9)}] times values
    lassign [osc_sweep::settled_value $times $values 120e-9 40e-9] v step
    list [format %.3f $v] $step
} -result {0.430 0.0}

test settled-5 {a ramp that does not settle fails} -body {
    lassign [waveform {0.3 + 1e6 * $t}] times values
    osc_sweep::settled_value $times $values 120e-9 40e-9
} -returnCodes error -match glob -result {*does not settle*}

test settled-6 {a spacing under 2 ns and a sample past the run both fail} -body {
    lassign [waveform {0.45}] times values
    list [catch {osc_sweep::settled_value $times $values 120e-9 1e-9}] \
        [catch {osc_sweep::settled_value $times $values 200e-9 40e-9}]
} -result {1 1}

test swing-1 {0.79 V passes, 0.59 and 1.01 V and a garbled swing fail} -body {
    list [osc_sweep::check_swing 0.79 a] [osc_sweep::check_swing 0.59 b] \
        [osc_sweep::check_swing 1.01 c] [osc_sweep::check_swing 0.8x d]
} -match glob -result {{} {b: swing 0.590 V outside 0.60-1.00 V*} {c: swing 1.010 V outside*} {d: swing "0.8x" is not a number}}

test state-1 {a pre-run settling towards 0.45 V gives vint 0.45 V, vdet 0.25 V and the swing} -body {
    set state [dict get [osc_sweep::aac_state [file join $cases prerun.txt] a 60e-9] a]
    list [near [dict get $state vint] 0.45 1e-5] [near [dict get $state vdet] 0.25 1e-5] \
        [format %.3f [dict get $state step]] [near [dict get $state swing] 0.9 0.01]
} -result {1 1 0.135 1}

test state-2 {a copy missing from the file fails} -body {
    osc_sweep::aac_state [file join $cases prerun.txt] {a b} 60e-9
} -returnCodes error -match glob -result {*no column "vd_b"*}

test state-3 {a run that stops short of its length fails} -body {
    osc_sweep::aac_state [file join $cases prerun.txt] a 120e-9
} -returnCodes error -match glob -result {*ends at 6*not at 120e-9 s}

test state-4 {a garbled or missing file fails} -body {
    list [catch {osc_sweep::aac_state [file join $cases osc_garbled.txt] a 60e-9}] \
        [catch {osc_sweep::aac_state [file join $cases nothing.txt] a 60e-9}]
} -result {1 1}

test groups-1 {groups of four start at codes 1.5 to 29.5 on the parabola through three pre-runs} -body {
    set state [dict create]
    foreach code {0 16 31} {
        dict set state a$code [dict create vint [expr {0.3 + 0.004 * $code + 1e-4 * $code * $code}] \
            vdet [expr {0.2 + 0.001 * $code}]]
    }
    set starts [osc_sweep::group_starts $state a {0 16 31} 4]
    list [dict keys $starts] [format %.5f [dict get $starts a0 vint]] \
        [format %.5f [dict get $starts a28 vint]] [format %.5f [dict get $starts a12 vdet]]
} -result {{a0 a4 a8 a12 a16 a20 a24 a28} 0.30622 0.50502 0.21350}

test groups-2 {a missing pre-run copy and two pre-run codes both fail} -body {
    set state [dict create a0 {vint 0.3 vdet 0.2} a16 {vint 0.4 vdet 0.2}]
    list [catch {osc_sweep::group_starts $state a {0 16 31} 4}] \
        [catch {osc_sweep::group_starts $state a {0 16} 4}]
} -result {1 1}

# one deck for each copy

test runs-1 {three copies give three runs of one copy each, with their own file and start} -body {
    set opts [dict create title t copies {{a 0.35 0} {b 1.35 4} {c 0.35 8}} temps {} file x \
        starts {a {vint 0.3 vdet 0.2} b {vint 0.4 vdet 0.25} c {vint 0.5 vdet 0.3}}]
    set runs [osc_sweep::copy_runs $opts tune]
    lassign [lindex $runs 1] run one
    list [lmap r $runs {lindex $r 0}] $run [dict get $one copies] [dict get $one file] \
        [dict get $one starts] [dict get $one title]
} -result {{tune_a tune_b tune_c} tune_b {{b 1.35 4}} tune_b {b {vint 0.4 vdet 0.25}} t}

test runs-2 {copies without starts keep none, and the order of the copies is kept} -body {
    set runs [osc_sweep::copy_runs [dict create copies {{z 0.35} {y 1.35}} temps {-40 125}] pre]
    list [lmap r $runs {lindex $r 0}] [dict exists [lindex $runs 0 1] starts] \
        [dict get [lindex $runs 0 1] temps]
} -result {{pre_z pre_y} 0 {-40 125}}

test runs-3 {no copies, and a copy named twice, both fail} -body {
    list [catch {osc_sweep::copy_runs [dict create copies {}] x} m1] $m1 \
        [catch {osc_sweep::copy_runs [dict create copies {{a 0.35} {a 1.35}}] x} m2] $m2
} -result {1 {osc_sweep: no oscillator copies to run} 1 {osc_sweep: copy a comes twice}}

test file-1 {a copy's file carries the temperature only when one is given} -body {
    list [osc_sweep::copy_file tune lo4 ""] [osc_sweep::copy_file curve7 v0p35 -40]
} -result {tune_lo4.txt curve7_v0p35_-40.txt}

# pre-run refinement, on a stand-in for the simulated pre-run that answers from a list

rename osc_sweep::prerun_once prerun_once_simulated
proc osc_sweep::prerun_once {opts name length} {
    global answers calls
    lappend calls [list $name [lmap c [dict get $opts copies] {lindex $c 0}] \
        [expr {[dict exists $opts starts] ? [dict get $opts starts] : {}}] [dict get $opts temps]]
    set answer [lindex $answers 0]
    set answers [lrange $answers 1 end]
    return [dict merge [dict create wall 10.0 failed ""] $answer]
}

proc state {vint step} {
    dict create vint $vint vdet [expr {$vint / 2}] step $step swing 0.8
}

test refine-1 {only the copy with a large step runs again, from its extrapolated state} -body {
    set calls {}
    set answers [list [dict create "" [dict create a [state 0.60 0.10] b [state 0.50 0.005]]] \
        [dict create "" [dict create a [state 0.55 0.004]]]]
    set result [osc_sweep::aac_prerun [dict create copies {{a 0.35 0} {b 1.35 0}} temps {}] pre 90e-9]
    list $calls [dict get $result "" a vint] [dict get $result "" b vint] [dict get $result wall]
} -result {{{pre {a b} {} {}} {pre_r1 a {a {vint 0.60 vdet 0.3}} {}}} 0.55 0.50 20.0}

test refine-2 {a negative step refines too, and a copy still moving after two passes keeps its last state} -body {
    set calls {}
    set answers [list [dict create "" [dict create a [state 0.40 -0.08] b [state 0.70 0.03]]] \
        [dict create "" [dict create a [state 0.45 0.001] b [state 0.74 0.05]]] \
        [dict create "" [dict create b [state 0.80 0.04]]]]
    set result [osc_sweep::aac_prerun [dict create copies {{a 0.35 0} {b 1.35 0}} temps {}] pre 90e-9]
    list [lmap c $calls {lrange $c 0 1}] [dict get $result "" a vint] [dict get $result "" b vint] \
        [dict get $result "" b step]
} -result {{{pre {a b}} {pre_r1 {a b}} {pre_r2 b}} 0.45 0.80 0.04}

test refine-3 {with temperatures, only the temperature whose copy moves runs again, alone} -body {
    set calls {}
    set answers [list [dict create -40 [dict create a [state 0.50 0.001]] 125 [dict create a [state 0.70 0.2]]] \
        [dict create 125 [dict create a [state 0.75 0.01]]]]
    set result [osc_sweep::aac_prerun [dict create copies {{a 0.35 0}} temps {-40 125}] pre 90e-9]
    list [lindex $calls 1] [dict get $result -40 a vint] [dict get $result 125 a vint]
} -result {{pre_r1 a {a {vint 0.70 vdet 0.35}} 125} 0.50 0.75}

test refine-4 {a refinement run that fails stops the pre-run} -body {
    set calls {}
    set answers [list [dict create "" [dict create a [state 0.60 0.10]]] \
        [dict create failed "osc_sweep: the pre-run ends at 1e-9 s, not at 9e-8 s"]]
    list [catch {osc_sweep::aac_prerun [dict create copies {{a 0.35 0}} temps {}] pre 90e-9} message] $message
} -result {1 {osc_sweep: the pre-run ends at 1e-9 s, not at 9e-8 s}}

rename osc_sweep::prerun_once {}
rename prerun_once_simulated osc_sweep::prerun_once

cleanupTests
