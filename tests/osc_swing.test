# tests of scripts/osc_swing.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts osc_sweep.tcl]
source [file join $root scripts osc_swing.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# differential tank voltage: 4 GHz, sampled every 10 ps, with a 2 mV offset and a
# different positive and negative peak
proc tank {high low {step 10e-12} {length 5e-9}} {
    set times {}
    set values {}
    set w [expr {2 * acos(-1) * 4e9}]
    for {set t 0.0} {$t <= $length} {set t [expr {$t + $step}]} {
        set s [expr {sin($w * $t + 0.3)}]
        lappend times $t
        lappend values [expr {$s > 0 ? $high * $s : $low * $s}]
    }
    return [list $times $values]
}

proc result {code vctrl vpk} {
    dict create code $code vctrl $vctrl vpk $vpk
}

# peaks and amplitude
test amplitude-1 {a 0.4 V sine gives 0.4 V, to well under the 10 ps sampling error} -body {
    lassign [tank 0.4 0.4] t v
    near [osc_swing::amplitude $t $v 0 5e-9] 0.4 2e-4
} -result 1

test amplitude-2 {unequal halves give their mean, and each peak its own sign} -body {
    lassign [tank 0.5 0.3] t v
    lassign [osc_swing::peaks $t $v 0 5e-9] high low
    list [near $high 0.5 3e-4] [near $low -0.3 3e-4] [near [osc_swing::amplitude $t $v 0 5e-9] 0.4 3e-4]
} -result {1 1 1}

test amplitude-3 {only the window counts: a swing that doubles after 2.5 ns} -body {
    lassign [tank 0.4 0.4] t v
    set doubled {}
    foreach time $t value $v {
        lappend doubled [expr {$time > 2.5e-9 ? 2 * $value : $value}]
    }
    list [near [osc_swing::amplitude $t $doubled 0 2.4e-9] 0.4 3e-4] \
         [near [osc_swing::amplitude $t $doubled 2.6e-9 5e-9] 0.8 6e-4]
} -result {1 1}

test amplitude-4 {a flat line is no oscillation and fails} -body {
    osc_swing::amplitude {0 1e-9 2e-9 3e-9} {0.1 0.1 0.1 0.1} 0 3e-9
} -returnCodes error -match glob -result {*no oscillation}

test amplitude-5 {an empty window fails} -body {
    lassign [tank 0.4 0.4] t v
    osc_swing::amplitude $t $v 6e-9 7e-9
} -returnCodes error -match glob -result {*0 positive and 0 negative peaks*}

# line
test line-1 {slope and intercept of an exact line} -body {
    lassign [osc_swing::line {1 2 3 4} {-1 1 3 5}] slope intercept
    list [near $slope 2 1e-12] [near $intercept -3 1e-12]
} -result {1 1}

test line-2 {a falling line keeps its sign} -body {
    lindex [osc_swing::line {0 1 2} {3 1 -1}] 0
} -result -2.0

test line-3 {a single point fails} -body {
    osc_swing::line {1} {2}
} -returnCodes error -match glob -result {*two or more*}

test line-4 {all x equal fails} -body {
    osc_swing::line {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*no slope}

# next_vint: trials as vint (V), held current (A) and amplitude (V)
proc trial {vint current amplitude} {
    dict create vint $vint current $current amplitude $amplitude
}

test next-1 {two trials: the secant's zero of the current and the swing still to come} -body {
    # -0.15 mA/V and -4 V/V; zero current 10 mV above the last trial
    set next [osc_swing::next_vint [list [trial 0.40 3.0e-6 0.84] [trial 0.41 1.5e-6 0.80]] {}]
    list [near [dict get $next vint] 0.42 1e-9] [near [dict get $next shift] -0.04 1e-9] \
         [near [dict get $next slope] -1.5e-4 1e-12] [near [dict get $next gain] -4.0 1e-9]
} -result {1 1 1 1}

test next-2 {the same two trials the other way round give the same zero} -body {
    set next [osc_swing::next_vint [list [trial 0.41 1.5e-6 0.80] [trial 0.40 3.0e-6 0.84]] {}]
    list [near [dict get $next vint] 0.42 1e-9] [near [dict get $next shift] -0.08 1e-9]
} -result {1 1}

test next-3 {a negative current means vint must still fall, and the swing rise} -body {
    set next [osc_swing::next_vint [list [trial 0.35 -0.6e-6 0.70]] {slope -2e-4 gain -3.0}]
    list [near [dict get $next vint] 0.347 1e-9] [near [dict get $next shift] 0.009 1e-9]
} -result {1 1}

test next-4 {trials across the zero are interpolated, not the last two} -body {
    # the secant of the last two would give 0.42 V
    set next [osc_swing::next_vint [list [trial 0.30 9e-6 0.99] [trial 0.45 -3e-6 0.70] [trial 0.44 -2e-6 0.72]] {}]
    near [dict get $next vint] [expr {0.44 - 0.14 * 2.0 / 11.0}] 1e-9
} -result 1

test next-4b {a saturated integrator steps 100 mV at most, in the current's direction} -body {
    set up [osc_swing::next_vint [list [trial 0.40 24.0e-6 1.78] [trial 0.41 23.9e-6 1.75]] {}]
    set down [osc_swing::next_vint [list [trial 0.41 -24.0e-6 0.30] [trial 0.40 -23.9e-6 0.32]] {}]
    list [near [dict get $up vint] 0.51 1e-9] [near [dict get $down vint] 0.30 1e-9]
} -result {1 1}

test next-4c {a trial under a mV from the last takes the previous point's slopes} -body {
    set next [osc_swing::next_vint [list [trial 0.4000 -1e-6 0.80] [trial 0.4002 -0.5e-6 0.80]] {slope -2e-4 gain -4.0}]
    list [near [dict get $next vint] 0.3977 1e-9] [near [dict get $next shift] 0.01 1e-9]
} -result {1 1}

test next-4d {a ratio of slope to gain in the fallback sets the gain of two trials} -body {
    # the trials' own gain is -4 V/V; 2.5e-5 A/V gives -6 V/V
    set next [osc_swing::next_vint [list [trial 0.40 3.0e-6 0.84] [trial 0.41 1.5e-6 0.80]] \
        {slope -1e-4 gain -4.0 ratio 2.5e-5}]
    list [near [dict get $next vint] 0.42 1e-9] [near [dict get $next gain] -6.0 1e-9] \
         [near [dict get $next shift] -0.06 1e-9] [near [dict get $next measured] -4.0 1e-9]
} -result {1 1 1 1}

test next-5 {a current that rises with vint across the zero is no settled state and fails} -body {
    osc_swing::next_vint [list [trial 0.40 -1.5e-6 0.84] [trial 0.41 3.0e-6 0.80]] {}
} -returnCodes error -match glob -result {*rises with vint*}

test next-5b {a rising slope on one side takes the previous slope, or else a full step} -body {
    set tries [list [trial 0.40 1.5e-6 0.84] [trial 0.41 3.0e-6 0.80]]
    list [near [dict get [osc_swing::next_vint $tries {slope -1.5e-4 gain -4.0}] vint] 0.43 1e-9] \
         [near [dict get [osc_swing::next_vint $tries {}] vint] 0.51 1e-9]
} -result {1 1}

test next-6 {one trial and no slope fails, as do no trials} -body {
    list [catch {osc_swing::next_vint [list [trial 0.40 1e-6 0.8]] {}} a] $a \
         [catch {osc_swing::next_vint {} {}} b] $b
} -match glob -result {1 *no slope* 1 *no trials*}

test next-7 {two trials at one level and no slope fail} -body {
    osc_swing::next_vint [list [trial 0.40 1e-6 0.8] [trial 0.40 2e-6 0.8]] {}
} -returnCodes error -match glob -result {*no slope*}

# fallback: slopes and gains of earlier points with two or more trials
proc slopes {args} {
    lmap {slope gain} $args {dict create slope $slope gain $gain}
}

test fallback-1 {the median slope, and the gain from the median ratio of slope to gain} -body {
    # ratios 2.5e-5, 3.0e-5 and 2.0e-5 A/V; a noisy gain of -0.6 would give 1.7e-4
    set next [osc_swing::fallback [slopes -1.0e-4 -4.0 -1.2e-4 -4.0 -0.9e-4 -4.5]]
    list [near [dict get $next slope] -1.0e-4 1e-12] [near [dict get $next gain] -4.0 1e-9] \
         [near [dict get $next ratio] 2.5e-5 1e-15]
} -result {1 1 1}

test fallback-2 {an outlier moves neither, in either order} -body {
    set history [slopes -1.0e-4 -4.0 -1.1e-4 -4.4 -1.0e-4 -0.6 -0.9e-4 -3.6]
    lmap order [list $history [lreverse $history]] {
        set next [osc_swing::fallback $order]
        list [format %.2e [dict get $next slope]] [format %.2f [dict get $next gain]]
    }
} -result {{-1.00e-04 -4.00} {-1.00e-04 -4.00}}

test fallback-3 {only the latest eight count} -body {
    set old [slopes -5e-4 -1.0 -5e-4 -1.0 -5e-4 -1.0 -5e-4 -1.0 -5e-4 -1.0]
    set new [slopes -1e-4 -4.0 -1e-4 -4.0 -1e-4 -4.0 -1e-4 -4.0 -1e-4 -4.0]
    dict get [osc_swing::fallback [concat $old $new]] gain
} -result -4.0

test fallback-4 {no history gives none, and a zero or missing gain fails} -body {
    list [dict size [osc_swing::fallback {}]] \
         [catch {osc_swing::fallback [slopes -1e-4 0.0]} a] $a \
         [catch {osc_swing::fallback [list [dict create slope -1e-4]]} b]
} -match glob -result {0 1 *gain of zero* 1}

# least_margin
test margin-1 {the least of the difference, not the difference of the means} -body {
    # vsd 0.5 V with 0.13 V of ripple, vdsat 0.3 V with 0.02 V in phase: means give 0.2 V
    set times {}
    set vsd {}
    set vdsat {}
    for {set i 0} {$i <= 100} {incr i} {
        set s [expr {sin(2 * acos(-1) * $i / 20.0)}]
        lappend times [expr {$i * 1e-11}]
        lappend vsd [expr {0.5 + 0.13 * $s}]
        lappend vdsat [expr {0.3 + 0.02 * $s}]
    }
    near [osc_swing::least_margin $times $vsd $vdsat 0 1e-9] 0.09 1e-6
} -result 1

test margin-2 {the least is found wherever it lies in the window} -body {
    list [osc_swing::least_margin {0 1 2 3} {0.5 0.2 0.6 0.6} {0.1 0.1 0.1 0.1} 0 3] \
         [osc_swing::least_margin {0 1 2 3} {0.6 0.6 0.2 0.5} {0.1 0.1 0.1 0.1} 0 3]
} -result {0.1 0.1}

test margin-3 {samples outside the window do not count} -body {
    osc_swing::least_margin {0 1 2 3} {0.1 0.5 0.6 0.1} {0 0 0 0} 1 2
} -result 0.5

test margin-4 {an empty window or unequal columns fail} -body {
    list [catch {osc_swing::least_margin {0 1} {0.5 0.5} {0.1 0.1} 2 3} a] $a \
         [catch {osc_swing::least_margin {0 1} {0.5} {0.1 0.1} 0 1} b] $b
} -match glob -result {1 *no samples* 1 *2 times against 1 and 2*}

# worst
test worst-1 {least and greatest in one order} -body {
    lassign [osc_swing::worst [list [result 0 0.35 0.71] [result 5 0.35 0.84] [result 9 1.35 0.79]] vpk] low high
    list [dict get $low code] [dict get $high code]
} -result {0 5}

test worst-2 {least and greatest in the other order} -body {
    lassign [osc_swing::worst [list [result 9 1.35 0.79] [result 5 0.35 0.84] [result 0 0.35 0.71]] vpk] low high
    list [dict get $low code] [dict get $high code]
} -result {0 5}

test worst-3 {no points fails} -body {
    osc_swing::worst {} vpk
} -returnCodes error -match glob -result {*no points*}

# check_samples: the eight sample points and two inner codes
proc sweep {inner0 inner1} {
    list [result 0 0.35 0.75] [result 31 0.35 0.72] [result 31 1.35 0.80] [result 0 1.35 0.83] \
         [result 16 0.35 0.74] [result 16 1.35 0.81] [result 8 1.35 0.78] [result 8 0.35 0.76] \
         [result 12 0.35 $inner0] [result 20 1.35 $inner1]
}

test check-1 {worst points at the sample points pass} -body {
    osc_swing::check_samples [sweep 0.74 0.81] vpk
} -result 1

test check-2 {an inner code within the tolerance passes} -body {
    osc_swing::check_samples [sweep 0.711 0.839] vpk
} -result 1

test check-3 {an inner code well below the sample points fails and names it} -body {
    osc_swing::check_samples [sweep 0.705 0.81] vpk
} -returnCodes error -match glob -result {*0.7050 V at code 12, vctrl 0.35 V*0.7200 V}

test check-4 {an inner code well above the sample points fails too} -body {
    osc_swing::check_samples [sweep 0.74 0.845] vpk
} -returnCodes error -match glob -result {*0.8450 V at code 20, vctrl 1.35 V*0.8300 V}

test check-5 {a sweep without every sample point fails} -body {
    osc_swing::check_samples [lreplace [sweep 0.74 0.81] 1 1] vpk
} -returnCodes error -match glob -result {*holds 7 of the 8 sample points}

test check-6 {a worst point at the first code after the vctrl ramp is a sample point's own} -body {
    # 15 mV under code 31 at 0.35 V
    osc_swing::check_samples [lreplace [sweep 0.74 0.81] 2 2 [result 31 1.35 0.705]] vpk
} -result 1

test check-7 {a least swing at code 8 and 1.35 V is a sample point's own} -body {
    # 16 mV under the other sample points' least
    osc_swing::check_samples [lreplace [sweep 0.74 0.81] 6 6 [result 8 1.35 0.704]] vpk
} -result 1

test check-8 {a code beside a sample point fails just beyond the tolerance, not within it} -body {
    set within [lreplace [sweep 0.74 0.81] 9 9 [result 9 1.35 0.7105]]
    set beyond [lreplace [sweep 0.74 0.81] 9 9 [result 9 1.35 0.7095]]
    list [osc_swing::check_samples $within vpk] \
         [catch {osc_swing::check_samples $beyond vpk} message] $message
} -match glob -result {1 1 {*0.7095 V at code 9, vctrl 1.35 V*0.7200 V}}

test check-9 {the same sweep in the other order fails on the same points} -body {
    list [catch {osc_swing::check_samples [lreverse [sweep 0.705 0.81]] vpk} low] $low \
         [catch {osc_swing::check_samples [lreverse [sweep 0.74 0.845]] vpk} high] $high
} -match glob -result {1 {*at code 12, vctrl 0.35 V*0.7200 V} 1 {*at code 20, vctrl 1.35 V*0.8300 V}}

# plan
test plan-1 {the sweep visits 64 points, each code once at each end, in order} -body {
    set points [dict get [osc_swing::plan sweep] points]
    set first [lindex $points 0]
    set turn [lindex $points 32]
    list [llength $points] [dict get $first code] [dict get $first vctrl] \
         [dict get [lindex $points 31] code] [dict get $turn code] [dict get $turn vctrl] \
         [dict get [lindex $points end] code]
} -result {64 0 0.35 31 31 1.35 0}

test plan-2 {a first trial holds 8 ns and 2 ns more a unit of the largest bit it changes} -body {
    set points [dict get [osc_swing::plan sweep] points]
    lmap i {0 1 2 16 32 33} {format %.0f [expr {1e9 * [dict get [lindex $points $i] first]}]}
} -result {60 10 12 40 208 10}

test plan-3 {a sample run starts as the sweep does and then visits the sample points} -body {
    set order {}
    foreach p [dict get [osc_swing::plan sample] points] {
        lappend order [list [dict get $p code] [dict get $p vctrl]]
    }
    set order
} -result {{0 0.35} {8 0.35} {16 0.35} {31 0.35} {31 1.35} {16 1.35} {8 1.35} {0 1.35}}

test plan-4 {an unknown mode fails} -body {
    osc_swing::plan all
} -returnCodes error -match glob -result {*sweep or sample*}

# predict_vint: settled points as code, vctrl and vint
proc settled {args} {
    lmap {code vctrl vint} $args {dict create code $code vctrl $vctrl vint $vint}
}

test predict-1 {a step repeats the latest one between the same bits, not the line} -body {
    # 7 to 8 fell 6.5 mV and the line through 8 and 9 gives -1 mV a code
    set history [settled 6 0.35 0.4485 7 0.35 0.4464 8 0.35 0.4399 9 0.35 0.4388 \
        10 0.35 0.4359 11 0.35 0.4343 12 0.35 0.4307 13 0.35 0.4292]
    list [format %.4f [osc_swing::predict_vint $history 14 0.35]] \
         [format %.4f [osc_swing::predict_vint [lrange $history 0 3] 10 0.35]]
} -result {0.4263 0.4377}

test predict-2 {a step takes only earlier steps the same way, and at this vctrl} -body {
    # 9 to 8 rose 3.2 mV and 8 to 9 then fell as much; 8 to 9 at 0.35 V fell 1.1 mV
    set history [settled 8 0.35 0.4399 9 0.35 0.4388 10 1.35 0.4622 9 1.35 0.4669 \
        8 1.35 0.4701 9 1.35 0.4669]
    list [format %.4f [osc_swing::predict_vint $history 8 1.35]] \
         [format %.4f [osc_swing::predict_vint [concat $history [settled 8 0.35 0.4399]] 9 0.35]]
} -result {0.4701 0.4388}

test predict-3 {with no repeated step the line through two codes at this vctrl, else another} -body {
    set history [settled 0 0.35 0.47 31 0.35 0.38]
    list [format %.4f [osc_swing::predict_vint $history 16 0.35]] \
         [format %.4f [osc_swing::predict_vint [concat $history [settled 16 1.35 0.43]] 8 1.35]] \
         [format %.4f [osc_swing::predict_vint [concat $history [settled 16 1.35 0.43 8 1.35 0.46]] 0 1.35]]
} -result {0.4235 0.4532 0.4900}

test predict-4 {the same code or a single point keeps the latest level} -body {
    list [osc_swing::predict_vint [settled 31 0.35 0.38] 31 1.35] \
         [osc_swing::predict_vint [settled 0 0.35 0.47] 31 0.35]
} -result {0.38 0.47}

test predict-5 {no settled point, or a point without its vint, fails} -body {
    list [catch {osc_swing::predict_vint {} 3 0.35} a] $a \
         [catch {osc_swing::predict_vint [list [dict create code 2 vctrl 0.35]] 3 0.35} b]
} -match glob -result {1 *no settled point* 1}

# settled_frequency: osc_sine.txt runs at 4.0 GHz to 5 ns, then at 3.9 GHz
proc window {t0 t1} {
    dict create start $t0 end $t1
}

test frequency-1 {the last trial's window gives 3.9 GHz within 0.1 MHz, not the first's 4.0 GHz} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    set t [dict get $data time]
    set v [dict get $data vd]
    set late [osc_swing::settled_frequency $t $v [list [window 1e-9 4.5e-9] [window 5.5e-9 9.5e-9]]]
    set early [osc_swing::settled_frequency $t $v [list [window 5.5e-9 9.5e-9] [window 1e-9 4.5e-9]]]
    list [near $late 3.9e9 1e5] [near $early 4.0e9 1e5]
} -result {1 1}

test frequency-2 {no trial, a window past the run and a garbled sample all fail} -body {
    set data [measure::read_columns [file join $cases osc_sine.txt] {time vd}]
    set t [dict get $data time]
    set v [dict get $data vd]
    list [catch {osc_swing::settled_frequency $t $v {}} a] $a \
         [catch {osc_swing::settled_frequency $t $v [list [window 20e-9 24e-9]]} b] $b \
         [catch {osc_swing::settled_frequency $t [lreplace $v 300 300 0.4x] [list [window 1e-9 4.5e-9]]} c] $c
} -match glob -result {1 *no trials* 1 *0 rising crossings* 1 {*sample "0.4x"*not a number}}

test frequency-3 {a run file cut short, as a crashed run leaves it, fails before any frequency} -body {
    measure::read_columns [file join $cases osc_garbled.txt] {time vd}
} -returnCodes error -match glob -result {*osc_garbled.txt line * fields, expected 3}

# tuning: points of code, vctrl and f; three codes, band 0 fastest
proc tuned {args} {
    set points {}
    foreach {code vctrl f} $args {
        lappend points [dict create code $code vctrl $vctrl f $f]
    }
    return $points
}

proc three_bands {} {
    # bands 0 and 1 share 80 MHz of 100; bands 1 and 2 leave a 30 MHz gap, 60 % of the narrower 50
    tuned 0 0.35 4.00e9 1 0.35 3.98e9 2 0.35 3.90e9 2 1.35 3.95e9 1 1.35 4.08e9 0 1.35 4.10e9
}

proc figures {r} {
    list [dict get $r f_low] [dict get $r f_high] [format %.3f [dict get $r overlap_min_pct]] \
        [dict get $r overlap_pair]
}

test tuning-1 {span and least overlap of the sweep's points, as band_figures gives them} -body {
    figures [osc_swing::tuning [three_bands]]
} -result {3900000000.0 4100000000.0 -60.000 {1 2}}

test tuning-2 {a swapped pair of points gives the same figures; swapped codes move the pair} -body {
    set points [three_bands]
    set reordered [lreplace $points 0 1 [lindex $points 1] [lindex $points 0]]
    set relabelled [tuned 2 0.35 4.00e9 1 0.35 3.98e9 0 0.35 3.90e9 0 1.35 3.95e9 1 1.35 4.08e9 2 1.35 4.10e9]
    list [figures [osc_swing::tuning $reordered]] [figures [osc_swing::tuning $relabelled]]
} -result {{3900000000.0 4100000000.0 -60.000 {1 2}} {3900000000.0 4100000000.0 -60.000 {0 1}}}

test tuning-3 {a garbled frequency, a missing or repeated code and a third vctrl all fail} -body {
    set points [three_bands]
    list [catch {osc_swing::tuning [lreplace $points 2 2 [dict create code 2 vctrl 0.35 f 3.9e9x]]} a] $a \
         [catch {osc_swing::tuning [lrange $points 0 end-1]} b] $b \
         [catch {osc_swing::tuning [lreplace $points 0 0 [dict create code 1 vctrl 0.35 f 4.0e9]]} c] $c \
         [catch {osc_swing::tuning [lreplace $points 0 0 [dict create code 0 vctrl 0.85 f 4.0e9]]} d] $d
} -match glob -result {1 {*"3.9e9x" is not a positive number} 1 {*no point at code 0, vctrl 1.35 V} 1 {*code 1 comes twice at vctrl 0.35 V} 1 {*two vctrl levels, got 3}}

cleanupTests
