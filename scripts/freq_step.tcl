# freq_step: oscillator frequency against time across a vctrl step, and its step figures

package require Tcl 8.6

namespace eval freq_step {
    namespace export binned baseline response fit_exponential fit_two figures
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

# Least squares of y = a - b1 exp(-x / tau1) - b2 exp(-x / tau2) over x >= 0, tau1 < tau2. The
# slow return of the varactor gates mixes paths of some 5 to 500 ns, and one exponential
# over them either lands its time constant on the range's end or leaves a bent residual that
# moves the asymptote. a, b1 and b2 are linear at each pair; pairs come from a logarithmic
# grid between tauMin and tauMax, then from a pattern search around the best one.
# Returns {a b1 tau1 b2 tau2 rms}.
proc freq_step::fit_two {xs ys tauMin tauMax} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 6} {
        error "freq_step: a two-mode fit needs six points or more and equal lists"
    }
    if {!($tauMin > 0) || !($tauMax > $tauMin)} {
        error "freq_step: time constant range $tauMin to $tauMax is not increasing and positive"
    }
    set points 24
    set step [expr {log($tauMax / double($tauMin)) / ($points - 1)}]
    set logMin [expr {log($tauMin)}]
    set logMax [expr {log($tauMax)}]
    set best ""
    for {set i 0} {$i < $points} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $points} {incr j} {
            set fit [freq_step::fit_pair $xs $ys [expr {exp($logMin + $i * $step)}] [expr {exp($logMin + $j * $step)}]]
            if {$best eq "" || [lindex $fit 5] < [lindex $best 5]} {
                set best $fit
            }
        }
    }

    # pattern search in log tau from there, the step halved whenever no move gains
    set l1 [expr {log([lindex $best 2])}]
    set l2 [expr {log([lindex $best 4])}]
    while {$step > 1e-4} {
        set moved 0
        foreach {d1 d2} {1 0 -1 0 0 1 0 -1 1 1 -1 -1 1 -1 -1 1} {
            set n1 [expr {min(max($l1 + $d1 * $step, $logMin), $logMax)}]
            set n2 [expr {min(max($l2 + $d2 * $step, $logMin), $logMax)}]
            if {$n2 - $n1 < 1e-3} {
                continue
            }
            set fit [freq_step::fit_pair $xs $ys [expr {exp($n1)}] [expr {exp($n2)}]]
            if {[lindex $fit 5] < [lindex $best 5]} {
                set best $fit
                set l1 $n1
                set l2 $n2
                set moved 1
                break
            }
        }
        if {!$moved} {
            set step [expr {$step / 2.0}]
        }
    }
    return $best
}

# linear least squares of y = a - b1 exp(-x / tau1) - b2 exp(-x / tau2) at one pair
proc freq_step::fit_pair {xs ys tau1 tau2} {
    set n [llength $xs]
    set s1 0.0; set s2 0.0; set s11 0.0; set s12 0.0; set s22 0.0
    set sy 0.0; set s1y 0.0; set s2y 0.0
    foreach x $xs y $ys {
        set e1 [expr {-exp(-$x / $tau1)}]
        set e2 [expr {-exp(-$x / $tau2)}]
        set s1 [expr {$s1 + $e1}]
        set s2 [expr {$s2 + $e2}]
        set s11 [expr {$s11 + $e1 * $e1}]
        set s12 [expr {$s12 + $e1 * $e2}]
        set s22 [expr {$s22 + $e2 * $e2}]
        set sy [expr {$sy + $y}]
        set s1y [expr {$s1y + $e1 * $y}]
        set s2y [expr {$s2y + $e2 * $y}]
    }

    # Cramer's rule on the normal equations; a pair the points can't tell apart gives none
    set m [list [list $n $s1 $s2] [list $s1 $s11 $s12] [list $s2 $s12 $s22]]
    set r [list $sy $s1y $s2y]
    set det [freq_step::det3 $m]
    set scale [expr {$n * $s11 * $s22}]
    if {!(abs($det) > 1e-12 * $scale)} {
        return [list 0.0 0.0 $tau1 0.0 $tau2 Inf]
    }
    set coefficients {}
    foreach column {0 1 2} {
        set mc $m
        foreach row {0 1 2} {
            lset mc $row $column [lindex $r $row]
        }
        lappend coefficients [expr {[freq_step::det3 $mc] / $det}]
    }
    lassign $coefficients a b1 b2
    set sum 0.0
    foreach x $xs y $ys {
        set residual [expr {$y - ($a - $b1 * exp(-$x / $tau1) - $b2 * exp(-$x / $tau2))}]
        set sum [expr {$sum + $residual * $residual}]
    }
    return [list $a $b1 $tau1 $b2 $tau2 [expr {sqrt($sum / $n)}]]
}

proc freq_step::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Step figures from binned frequencies around a step at tStep. opts (all in s): pre, the
# baseline window before the step (it ends one bin before the step); fast, the time after the
# step that splits the fast part from the slow one; tau_min, tau_max, the range of the slow
# time constants; floor (Hz, optional), the least scatter the bins can show, 1 ppm of the
# baseline unless given. The bins from fast on are fitted with one exponential and with two
# (fit_two). Two are kept where they take a tenth or more off the rms residual, both time
# constants lie inside the range at least a factor of 2 apart, and neither mode outweighs the
# step; two near-equal modes of opposite sign fit noise. A mode on the range's end is drift the run can't resolve
# (the divider's leak of some 0.5 us), and it would move the asymptote. The fit's asymptote
# is the final step. Returns a dict:
#   final       final frequency step (Hz)
#   t95         time after the step from which every bin holds 95 % of the final step or more
#   slow_share  share of the final step that arrives after fast, from the data
#   modes       {share tau} of each fitted slow mode, the share being its part of the final
#               step extrapolated back to the step; a negative share overshoots
#   tau         time constant of the mode with the larger share
#   fit_rms     rms residual of the fit as a share of the final step
#   drift       baseline slope times the time the bins run after the step, as a share of the
#               final step
# A slope of the baseline worth over a tenth of the step, a step under ten times the baseline's
# scatter, or a mode over 1 % at fast whose time constant is at the top of its range (the run
# too short to show the final frequency) fails.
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
    set floor [expr {[dict exists $opts floor] ? [dict get $opts floor] : 1e-6 * abs($f0)}]
    set scatter [expr {max(sqrt($scatter / $count), $floor)}]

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
    set tauMin [dict get $opts tau_min]
    set tauMax [dict get $opts tau_max]
    lassign [freq_step::fit_exponential $xs $ys $tauMin $tauMax] final b tau rms
    set modes [list [list $b $tau]]
    if {[llength $xs] >= 6} {
        lassign [freq_step::fit_two $xs $ys $tauMin $tauMax] a2 b1 tau1 b2 tau2 rms2
        set inside [expr {$tau1 > 1.01 * $tauMin && $tau2 < 0.99 * $tauMax && $tau2 >= 2.0 * $tau1
            && abs($b1) <= abs($a2) && abs($b2) <= abs($a2)}]
        if {$rms2 < 0.9 * $rms && $inside} {
            set final $a2
            set rms $rms2
            set modes [list [list $b1 $tau1] [list $b2 $tau2]]
        }
    }

    if {!(abs($final) > 10.0 * $scatter)} {
        error [format "freq_step: step %.4g Hz is under ten times the baseline's scatter of %.3g Hz" $final $scatter]
    }
    set drift [expr {$slope * $span / $final}]
    if {abs($drift) > 0.1} {
        error [format "freq_step: the baseline drifts by %.1f %% of the step over the run" [expr {100.0 * $drift}]]
    }

    # share still to come at fast, between the bins on either side of it
    set yFast ""
    set previous ""
    foreach point $after {
        lassign $point x y
        if {$x > $fast} {
            if {$previous ne ""} {
                lassign $previous xp yp
                set yFast [expr {$yp + ($y - $yp) * ($fast - $xp) / ($x - $xp)}]
            }
            break
        }
        set previous $point
    }
    if {$yFast eq ""} {
        error "freq_step: no bins on both sides of [format %.3g $fast] s after the step"
    }
    set slowShare [expr {1.0 - $yFast / $final}]
    set shares {}
    set tau 0.0
    set largest -1.0
    foreach mode $modes {
        lassign $mode b tauMode
        set share [expr {$b / $final}]
        if {abs($share) * exp(-$fast / $tauMode) > 0.01 && $tauMode >= 0.99 * $tauMax} {
            error [format "freq_step: a slow mode's time constant reaches the %.3g s limit, the run is too short" $tauMax]
        }
        if {abs($share) > $largest} {
            set largest [expr {abs($share)}]
            set tau $tauMode
        }
        lappend shares [list $share $tauMode]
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
    return [dict create f0 $f0 final $final t95 $t95 slow_share $slowShare modes $shares \
        tau $tau fit_rms [expr {$rms / abs($final)}] drift $drift scatter $scatter]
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
