# freq_step: oscillator frequency against time across a vctrl step, and its step figures

package require Tcl 8.6

namespace eval freq_step {
    namespace export binned baseline response fit_exponential figures
}

# Frequency in consecutive bins of width seconds from t0 to t1, each from the rising zero
# crossings inside it: (crossings - 1) over the time from the first to the last. Returns
# {times freqs}, each bin's time being the middle of its first and last crossing.
proc freq_step::binned {times values t0 t1 width} {
    if {!($width > 0) || !($t1 > $t0)} {
        error "freq_step: bins need a positive width and t1 after t0, got $width from $t0 to $t1"
    }
    set edges [measure::crossings $times $values 0.0 rise]
    set bins [expr {int(floor(($t1 - $t0) / $width + 1e-9))}]
    if {$bins < 1} {
        error "freq_step: no whole bin of [format %.3g $width] s from $t0 to $t1"
    }
    set outTimes {}
    set outFreqs {}
    set k 0
    set n [llength $edges]
    while {$k < $n && [lindex $edges $k] < $t0} {incr k}
    for {set b 0} {$b < $bins} {incr b} {
        set end [expr {$t0 + ($b + 1) * $width}]
        set inside {}
        while {$k < $n && [lindex $edges $k] < $end} {
            lappend inside [lindex $edges $k]
            incr k
        }
        if {[llength $inside] < 3} {
            error "freq_step: [llength $inside] rising crossings in the bin ending at [format %.4g $end] s, at least 3 are needed"
        }
        set first [lindex $inside 0]
        set last [lindex $inside end]
        lappend outTimes [expr {($first + $last) / 2.0}]
        lappend outFreqs [expr {([llength $inside] - 1) / ($last - $first)}]
    }
    return [list $outTimes $outFreqs]
}

# Mean and least-squares slope of the bins inside [t0, t1]. Returns {mean slope count}.
proc freq_step::baseline {times freqs t0 t1} {
    set ts {}
    set fs {}
    foreach t $times f $freqs {
        if {$t >= $t0 && $t <= $t1} {
            lappend ts $t
            lappend fs $f
        }
    }
    set n [llength $ts]
    if {$n < 3} {
        error "freq_step: $n bins in the baseline window, at least 3 are needed"
    }
    set tMean [expr {[tcl::mathop::+ {*}$ts] / double($n)}]
    set fMean [expr {[tcl::mathop::+ {*}$fs] / double($n)}]
    set num 0.0
    set den 0.0
    foreach t $ts f $fs {
        set num [expr {$num + ($t - $tMean) * ($f - $fMean)}]
        set den [expr {$den + ($t - $tMean) ** 2}]
    }
    return [list $fMean [expr {$num / $den}] $n]
}

# Least squares of y = a - b exp(-x / tau) over x >= 0. For each tau on a logarithmic grid
# from tauMin to tauMax, a and b are linear; the best grid point is refined by golden-section
# search between its neighbours. Returns {a b tau rms}.
proc freq_step::fit_exponential {xs ys tauMin tauMax} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 4} {
        error "freq_step: an exponential fit needs four points or more and equal lists"
    }
    if {!($tauMin > 0) || !($tauMax > $tauMin)} {
        error "freq_step: time constant range $tauMin to $tauMax is not increasing and positive"
    }
    set points 60
    set ratio [expr {pow($tauMax / double($tauMin), 1.0 / ($points - 1))}]
    set best ""
    set bestIndex 0
    set grid {}
    for {set i 0} {$i < $points} {incr i} {
        set tau [expr {$tauMin * pow($ratio, $i)}]
        lappend grid $tau
        set fit [freq_step::fit_at $xs $ys $tau]
        if {$best eq "" || [lindex $fit 3] < [lindex $best 3]} {
            set best $fit
            set bestIndex $i
        }
    }

    set lo [lindex $grid [expr {max(0, $bestIndex - 1)}]]
    set hi [lindex $grid [expr {min($points - 1, $bestIndex + 1)}]]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {log($lo)}]
    set b [expr {log($hi)}]
    for {set step 0} {$step < 40} {incr step} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [freq_step::fit_at $xs $ys [expr {exp($c)}]] 3] < [lindex [freq_step::fit_at $xs $ys [expr {exp($d)}]] 3]} {
            set b $d
        } else {
            set a $c
        }
    }
    set refined [freq_step::fit_at $xs $ys [expr {exp(($a + $b) / 2.0)}]]
    if {[lindex $refined 3] < [lindex $best 3]} {
        set best $refined
    }
    return $best
}

# linear least squares of y = a - b exp(-x / tau) at one tau: {a b tau rms}
proc freq_step::fit_at {xs ys tau} {
    set n [llength $xs]
    set se 0.0
    set see 0.0
    set sy 0.0
    set sey 0.0
    foreach x $xs y $ys {
        set e [expr {exp(-$x / $tau)}]
        set se [expr {$se + $e}]
        set see [expr {$see + $e * $e}]
        set sy [expr {$sy + $y}]
        set sey [expr {$sey + $e * $y}]
    }
    set det [expr {$n * $see - $se * $se}]
    if {abs($det) < 1e-12 * $n * $see} {
        # the exponential is flat over the points: a constant alone
        set a [expr {$sy / $n}]
        set b 0.0
    } else {
        set a [expr {($see * $sy - $se * $sey) / $det}]
        set b [expr {-($n * $sey - $se * $sy) / $det}]
    }
    set sum 0.0
    foreach x $xs y $ys {
        set r [expr {$y - ($a - $b * exp(-$x / $tau))}]
        set sum [expr {$sum + $r * $r}]
    }
    return [list $a $b $tau [expr {sqrt($sum / $n)}]]
}

# Step figures from binned frequencies around a step at tStep. opts (all in s): pre, the
# baseline window before the step (it ends one bin before the step); fast, the time after the
# step that splits the fast part from the slow one; tau_min, tau_max, the range of the slow
# time constant. The frequency step is taken from the exponential fitted to the bins from fast
# on, whose asymptote is the final step. Returns a dict:
#   final       final frequency step (Hz)
#   t95         time after the step from which every bin holds 95 % of the final step or more
#   slow_share  share of the final step that arrives after fast, from the data
#   tau         time constant of the fitted slow part
#   fit_rms     rms residual of that fit as a share of the final step
#   drift       baseline slope times the time the bins run after the step, as a share of the
#               final step
# A slope of the baseline worth over a tenth of the step, a step under ten times the baseline's
# scatter, or a time constant at the top of its range (the run too short to show the final
# frequency while a slow share is still on its way) fails.
proc freq_step::figures {times freqs tStep opts} {
    foreach key {pre fast tau_min tau_max} {
        if {![dict exists $opts $key]} {
            error "freq_step: option $key is missing"
        }
    }
    set pre [dict get $opts pre]
    set fast [dict get $opts fast]
    if {[llength $times] < 2} {
        error "freq_step: fewer than two bins"
    }
    set width [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    lassign [freq_step::baseline $times $freqs [expr {$tStep - $pre}] [expr {$tStep - $width}]] f0 slope

    # scatter of the baseline bins about their line
    set scatter 0.0
    set count 0
    foreach t $times f $freqs {
        if {$t >= $tStep - $pre && $t <= $tStep - $width} {
            set scatter [expr {$scatter + ($f - $f0 - $slope * ($t - ($tStep - $pre / 2.0))) ** 2}]
            incr count
        }
    }
    # a part per million of the frequency is as fine as the bins resolve
    set scatter [expr {max(sqrt($scatter / $count), 1e-6 * $f0)}]

    set xs {}
    set ys {}
    set after {}
    foreach t $times f $freqs {
        if {$t > $tStep} {
            lappend after [list [expr {$t - $tStep}] [expr {$f - $f0}]]
            if {$t - $tStep >= $fast} {
                lappend xs [expr {$t - $tStep}]
                lappend ys [expr {$f - $f0}]
            }
        }
    }
    if {[llength $xs] < 4} {
        error "freq_step: [llength $xs] bins after the fast part, at least 4 are needed"
    }
    set span [expr {[lindex $after end 0]}]
    lassign [freq_step::fit_exponential $xs $ys [dict get $opts tau_min] [dict get $opts tau_max]] final b tau rms

    if {!(abs($final) > 10.0 * $scatter)} {
        error [format "freq_step: step %.4g Hz is under ten times the baseline's scatter of %.3g Hz" $final $scatter]
    }
    set drift [expr {$slope * $span / $final}]
    if {abs($drift) > 0.1} {
        error [format "freq_step: the baseline drifts by %.1f %% of the step over the run" [expr {100.0 * $drift}]]
    }

    # share still to come at fast, from the bins around it
    set near {}
    foreach point $after {
        lassign $point x y
        if {abs($x - $fast) <= 0.5 * $width + 1e-15} {
            lappend near $y
        }
    }
    if {[llength $near] == 0} {
        error "freq_step: no bin at [format %.3g $fast] s after the step"
    }
    set yFast [expr {[tcl::mathop::+ {*}$near] / double([llength $near])}]
    set slowShare [expr {1.0 - $yFast / $final}]
    if {abs($b / $final) * exp(-$fast / $tau) > 0.01 && $tau >= 0.99 * [dict get $opts tau_max]} {
        error [format "freq_step: the slow part's time constant reaches the %.3g s limit, the run is too short" [dict get $opts tau_max]]
    }

    # 95 % crossing after the last bin under it, interpolated from that bin (or from the step)
    set t95 ""
    set previous {0.0 0.0}
    foreach point $after {
        lassign $point x y
        set share [expr {$y / $final}]
        if {$share < 0.95} {
            set t95 ""
        } elseif {$t95 eq ""} {
            lassign $previous xp sp
            set t95 [expr {$xp + (0.95 - $sp) * ($x - $xp) / ($share - $sp)}]
        }
        set previous [list $x $share]
    }
    if {$t95 eq ""} {
        error "freq_step: the frequency never holds 95 % of its final step"
    }
    return [dict create f0 $f0 final $final t95 $t95 slow_share $slowShare tau $tau \
        fit_rms [expr {$rms / abs($final)}] drift $drift scatter $scatter]
}

# Band code whose frequency lies nearest target, from the frequencies at three codes: the
# tank's C, and so 1/f^2, runs nearly on a line with the code, and a parabola through the
# three takes up what the switches add. A target more than one code beyond 0 or 31 fails.
proc freq_step::band_for {codes freqs target} {
    if {[llength $codes] != 3 || [llength $freqs] != 3} {
        error "freq_step: a band needs frequencies at three codes, got [llength $codes] and [llength $freqs]"
    }
    foreach f $freqs {
        if {![string is double -strict $f] || !($f > 0)} {
            error "freq_step: frequency \"$f\" is not a positive number"
        }
    }
    set ys [lmap f $freqs {expr {1.0 / ($f * $f)}}]
    set goal [expr {1.0 / ($target * $target)}]
    set best ""
    set bestError Inf
    for {set code -1} {$code <= 32} {incr code} {
        set error [expr {abs([osc_sweep::parabola $codes $ys $code] - $goal)}]
        if {$error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    if {$best < 0 || $best > 31} {
        error "freq_step: [format %.4g $target] Hz lies beyond the codes' range"
    }
    return $best
}
