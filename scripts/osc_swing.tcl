# osc_swing: tank swing, AAC residual, tail margin and tuning over a code sweep

package require Tcl 8.6

namespace eval osc_swing {
    namespace export plan predict_vint fallback peaks amplitude line next_vint least_margin worst check_samples \
        settled_frequency tuning

    # Mismatch samples run at these points only, upward at 0.35 V and downward at 1.35 V as
    # the sweep does, so each point comes after the same kind of bank change. Every nominal run
    # checks that its own worst points lie within the tolerance of them (check_samples). At
    # 5 ps the least swing lay near code 8 at 0.35 V (tt) or 1.35 V (ff -40 C), and the
    # greatest at code 31, 1.35 V, the first point after the vctrl ramp (tt -40 C).
    variable sample_points {{0 0.35} {8 0.35} {16 0.35} {31 0.35} {31 1.35} {16 1.35} {8 1.35} {0 1.35}}
    variable tolerance 0.010
}

# Sweep: every code upward at vctrl 0.35 V, then every code downward at 1.35 V. A sample
# run visits the sample points, from code 0 and 0.35 V as the sweep does.
# Every point holds vint at trial levels until the integrator's output current there is
# nearly zero (next_vint). A trial holds for its least time and then a window at a time
# until the held current moves by no more than settle from one window to the next, or until
# hold_max. The first point steps from its first trial on slope_start, about the
# integrator's slope at every corner (0.08-0.12 mA/V at tt 27 C and ss -40 C). A bank
# switch that turns on waits for its drains to fall through the
# 20 kOhm bias resistors, about 0.6 ns for each unit of its weight, so the first trial after
# a code step holds 2 ns longer for each unit of the largest bit that changes.
#
# After a step of vint the held current jumps with the integrator's output conductance and
# then stays put for about 12 ns before the detector's part arrives (tt 27 C: +0.33 uA, then
# 0.0 uA at 8 and 12 ns, then -0.22 uA by 28 ns). A later trial therefore holds 16 ns, so that
# its first two windows can't read that flat stretch as settled. The current then settles by
# about 0.45 a window, and settle at 0.03 uA leaves some 0.025 uA to come, 0.2 mV of vint.
proc osc_swing::plan {mode} {
    variable sample_points
    if {$mode eq "sweep"} {
        set order {}
        for {set code 0} {$code < 32} {incr code} {
            lappend order [list $code 0.35]
        }
        for {set code 31} {$code >= 0} {incr code -1} {
            lappend order [list $code 1.35]
        }
    } elseif {$mode eq "sample"} {
        set order $sample_points
    } else {
        error "osc_swing: plan mode must be sweep or sample, not \"$mode\""
    }

    # first trial: start-up, bank bit wait, and the vctrl ramp with 140 ns after it for the
    # varactor gates, which a 1 V step pushes by about a quarter and which return through
    # lags of up to 65 ns
    set points {}
    set previous ""
    foreach pair $order {
        lassign $pair code vctrl
        if {$previous eq ""} {
            set first 60e-9
        } else {
            lassign $previous lastCode lastVctrl
            set changed [expr {$code ^ $lastCode}]
            set weight 0
            for {set bit 16} {$bit > 0} {set bit [expr {$bit >> 1}]} {
                if {$changed & $bit} {
                    set weight $bit
                    break
                }
            }
            set first [expr {8e-9 + $weight * 2e-9 + ($vctrl != $lastVctrl ? 200e-9 : 0.0)}]
        }
        lappend points [dict create code $code vctrl $vctrl first $first]
        set previous $pair
    }
    return [dict create points $points window 4e-9 ramp 60e-9 retry 16e-9 \
        retry_long 20e-9 settle 0.03e-6 hold_max 120e-9 tries 8 vint_start 0.40 \
        slope_start -1e-4 accept 0.008 accept_single 0.006 far_shift 0.02]
}

# First trial level at a point from the settled ones before it, each a dict of code, vctrl
# and vint. The change of vint repeats that of the latest step between the same two codes'
# bits at this vctrl (7 to 8 as 23 to 24), since the bank's units do not match. Else it
# follows the code along the line through the latest two points at one vctrl with different
# codes, at this vctrl if it has two, and else it stays at the latest point's.
proc osc_swing::predict_vint {settled code vctrl} {
    if {[llength $settled] == 0} {
        error "osc_swing: no settled point to start from"
    }
    set last [lindex $settled end]
    set lastCode [dict get $last code]
    set vint [dict get $last vint]
    if {$vctrl == [dict get $last vctrl] && $code != $lastCode} {
        set changed [expr {$code ^ $lastCode}]
        set up [expr {$code > $lastCode}]
        for {set i [expr {[llength $settled] - 1}]} {$i > 0} {incr i -1} {
            set after [lindex $settled $i]
            set before [lindex $settled $i-1]
            set from [dict get $before code]
            set to [dict get $after code]
            if {[dict get $after vctrl] == $vctrl && [dict get $before vctrl] == $vctrl
                    && ($from ^ $to) == $changed && ($to > $from) == $up} {
                return [expr {$vint + [dict get $after vint] - [dict get $before vint]}]
            }
        }
    }
    if {$code == $lastCode} {
        return $vint
    }
    foreach same {1 0} {
        set latest [dict create]
        foreach point [lreverse $settled] {
            set at [dict get $point vctrl]
            if {$same && $at != $vctrl} {
                continue
            }
            if {![dict exists $latest $at]} {
                dict set latest $at $point
                continue
            }
            set a [dict get $latest $at]
            if {[dict get $point code] != [dict get $a code]} {
                set slope [expr {([dict get $a vint] - [dict get $point vint]) / double([dict get $a code] - [dict get $point code])}]
                return [expr {$vint + $slope * ($code - $lastCode)}]
            }
        }
    }
    return $vint
}

# Settled integrator level from the trials at one point, each a dict of vint, current (the
# integrator's mean output current with vint held) and amplitude. Trials on both sides of
# the zero current bracket it, and the nearest pair is interpolated; otherwise the last
# trial and the latest one at least a mV from it give the slopes, and a single trial takes
# them from the previous points (fallback, a dict of slope and gain, see osc_swing::fallback).
# With a ratio of slope to gain in fallback the gain is the slope over it. A step out of a bracket
# is limited to 100 mV, since a saturated integrator gives next to no slope. Returns vint, the
# settled estimate, shift, the swing still to come from the last trial, the slope (A/V) and
# gain (V/V) used, and the trials' own gain (measured, empty for a single trial).
proc osc_swing::next_vint {tries fallback} {
    if {[llength $tries] == 0} {
        error "osc_swing: no trials to settle from"
    }
    set last [lindex $tries end]
    set v [dict get $last vint]
    set i [dict get $last current]

    # nearest trial across the zero, else the latest one far enough away
    set pair ""
    foreach try [lrange $tries 0 end-1] {
        if {[dict get $try current] * $i < 0 && ($pair eq "" || abs([dict get $try current]) < abs([dict get $pair current]))} {
            set pair $try
        }
    }
    set bracketed [expr {$pair ne ""}]
    if {!$bracketed} {
        foreach try [lreverse [lrange $tries 0 end-1]] {
            if {abs([dict get $try vint] - $v) >= 1e-3} {
                set pair $try
                break
            }
        }
    }
    if {$pair ne ""} {
        set dv [expr {[dict get $pair vint] - $v}]
        set slope [expr {([dict get $pair current] - $i) / $dv}]
        set gain [expr {([dict get $pair amplitude] - [dict get $last amplitude]) / $dv}]
        set measured $gain
        if {[dict exists $fallback ratio]} {
            set gain [expr {$slope / [dict get $fallback ratio]}]
        }
    } elseif {[dict size $fallback] > 0} {
        set slope [dict get $fallback slope]
        set gain [dict get $fallback gain]
        set measured ""
    } else {
        error "osc_swing: no trial a mV or more from the last, and no slope to go on"
    }

    # The loop is negative feedback only if the held current falls as vint rises. Two
    # trials on one side can read a rising slope from a saturated integrator or from noise
    # near the zero, so they fall back on the previous slope or a full step.
    if {$slope >= 0 && $bracketed} {
        error [format "osc_swing: the integrator current rises with vint (%.3g A/V), no settled state" $slope]
    }
    if {$slope >= 0 && [dict size $fallback] > 0} {
        set slope [dict get $fallback slope]
    }
    if {$slope >= 0} {
        set step [expr {$i > 0 ? 0.1 : -0.1}]
    } else {
        set step [expr {-$i / $slope}]
    }
    if {!$bracketed && abs($step) > 0.1} {
        set step [expr {$step > 0 ? 0.1 : -0.1}]
    }
    return [dict create vint [expr {$v + $step}] shift [expr {$gain * $step}] \
        slope $slope gain $gain measured $measured]
}

# Slopes for the next point from the points before it that took two or more trials, each a
# dict of slope and gain: the median slope of the latest eight and the median ratio of slope
# to gain, with the gain that they give. The ratio is the integrator's and detector's gain
# alone, so it changes little with code and vctrl, while a gain read off two trials a mV or
# two apart was out by half at some points (swing amplitudes drift by a mV in a bank's tail).
proc osc_swing::fallback {history} {
    if {[llength $history] == 0} {
        return [dict create]
    }
    set recent [lrange $history end-7 end]
    set slopes [lsort -real [lmap entry $recent {dict get $entry slope}]]
    set ratios [lsort -real [lmap entry $recent {
        if {[dict get $entry gain] == 0} {
            error "osc_swing: a gain of zero gives no ratio of slope to gain"
        }
        expr {[dict get $entry slope] / double([dict get $entry gain])}
    }]]
    set slope [median $slopes]
    set ratio [median $ratios]
    return [dict create slope $slope gain [expr {$slope / $ratio}] ratio $ratio]
}

proc osc_swing::median {sorted} {
    set n [llength $sorted]
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# least of a over b over the window, sample by sample: the tail's Vsd over its Vdsat
proc osc_swing::least_margin {times vsd vdsat t0 t1} {
    if {[llength $times] != [llength $vsd] || [llength $times] != [llength $vdsat]} {
        error "osc_swing: [llength $times] times against [llength $vsd] and [llength $vdsat] values"
    }
    set least ""
    foreach t $times a $vsd b $vdsat {
        if {$t >= $t0 && $t <= $t1} {
            set margin [expr {$a - $b}]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
        }
    }
    if {$least eq ""} {
        error "osc_swing: no samples between $t0 and $t1"
    }
    return $least
}

# Parabolic vertex through three samples round each sampled extreme, one a half cycle.
# Returns the means of the positive and the negative peaks.
proc osc_swing::peaks {times values t0 t1} {
    set ts {}
    set vs {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend ts $t
            lappend vs $v
        }
    }
    set n [llength $vs]
    set high {}
    set low {}
    for {set i 1} {$i < $n - 1} {incr i} {
        set a [lindex $vs $i-1]
        set b [lindex $vs $i]
        set c [lindex $vs $i+1]
        set isMax [expr {$b > 0 && $b >= $a && $b > $c}]
        set isMin [expr {$b < 0 && $b <= $a && $b < $c}]
        if {!$isMax && !$isMin} {
            continue
        }
        # vertex of the parabola through the three points, on a uniform local grid
        set ha [expr {[lindex $ts $i] - [lindex $ts $i-1]}]
        set hc [expr {[lindex $ts $i+1] - [lindex $ts $i]}]
        set da [expr {($b - $a) / $ha}]
        set dc [expr {($c - $b) / $hc}]
        set curve [expr {2.0 * ($dc - $da) / ($ha + $hc)}]
        set vertex $b
        if {$curve != 0} {
            # slope at b from the two differences, then the extreme of the parabola
            set slope [expr {($da * $hc + $dc * $ha) / ($ha + $hc)}]
            set vertex [expr {$b - $slope * $slope / (2.0 * $curve)}]
        }
        if {$isMax} {
            lappend high $vertex
        } else {
            lappend low $vertex
        }
    }
    if {[llength $high] < 2 || [llength $low] < 2} {
        error "osc_swing: [llength $high] positive and [llength $low] negative peaks between $t0 and $t1, no oscillation"
    }
    return [list [expr {[tcl::mathop::+ {*}$high] / [llength $high]}] \
                 [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]]
}

# peak differential swing: half the distance between the mean peaks
proc osc_swing::amplitude {times values t0 t1} {
    lassign [peaks $times $values $t0 $t1] high low
    return [expr {($high - $low) / 2.0}]
}

# least-squares straight line, {slope intercept}
proc osc_swing::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "osc_swing: a line needs two or more equal-length points, got $n and [llength $ys]"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "osc_swing: every x is $mx, so the line has no slope"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# the points with the least and greatest value of key
proc osc_swing::worst {results key} {
    if {[llength $results] == 0} {
        error "osc_swing: no points to pick a worst from"
    }
    set low [lindex $results 0]
    set high $low
    foreach r $results {
        if {[dict get $r $key] < [dict get $low $key]} {
            set low $r
        }
        if {[dict get $r $key] > [dict get $high $key]} {
            set high $r
        }
    }
    return [list $low $high]
}

# Fails when the sweep's least or greatest swing lies beyond the sample points' own by more
# than the tolerance, because the mismatch samples would then miss the worst point.
proc osc_swing::check_samples {results key} {
    variable sample_points
    variable tolerance
    set chosen {}
    foreach r $results {
        if {[list [dict get $r code] [dict get $r vctrl]] in $sample_points} {
            lappend chosen $r
        }
    }
    if {[llength $chosen] != [llength $sample_points]} {
        error "osc_swing: the sweep holds [llength $chosen] of the [llength $sample_points] sample points"
    }
    lassign [worst $results $key] low high
    lassign [worst $chosen $key] sampleLow sampleHigh
    foreach {r s sign} [list $low $sampleLow -1 $high $sampleHigh 1] {
        if {$sign * ([dict get $r $key] - [dict get $s $key]) > $tolerance} {
            error [format "osc_swing: worst swing %.4f V at code %d, vctrl %.2f V lies beyond the sample points' %.4f V" \
                [dict get $r $key] [dict get $r code] [dict get $r vctrl] [dict get $s $key]]
        }
    }
    return 1
}

# frequency at a point's settled state, over the last trial's window (osc_sweep::frequency)
proc osc_swing::settled_frequency {times values tries} {
    if {[llength $tries] == 0} {
        error "osc_swing: no trials to read a frequency from"
    }
    set last [lindex $tries end]
    return [osc_sweep::frequency $times $values [dict get $last start] [dict get $last end]]
}

# Tuning figures from settled points, each a dict of code, vctrl and f, in any order. Every
# code from 0 up must stand once at each of two vctrl levels, and the figures are those of
# osc_sweep::band_figures over the codes in code order.
proc osc_swing::tuning {results} {
    set levels [lsort -real -unique [lmap r $results {dict get $r vctrl}]]
    if {[llength $levels] != 2} {
        error "osc_swing: tuning needs points at two vctrl levels, got [llength $levels]"
    }
    set found [dict create]
    foreach r $results {
        set code [dict get $r code]
        set level [lsearch -real -exact $levels [dict get $r vctrl]]
        if {![string is integer -strict $code] || $code < 0} {
            error "osc_swing: code \"$code\" is not a band code"
        }
        if {[dict exists $found $level $code]} {
            error "osc_swing: code $code comes twice at vctrl [lindex $levels $level] V"
        }
        dict set found $level $code [dict get $r f]
    }

    set count [expr {[llength $results] / 2}]
    set lists {}
    foreach level {0 1} {
        set fs {}
        for {set code 0} {$code < $count} {incr code} {
            if {![dict exists $found $level $code]} {
                error "osc_swing: no point at code $code, vctrl [lindex $levels $level] V"
            }
            lappend fs [dict get $found $level $code]
        }
        lappend lists $fs
    }
    return [osc_sweep::band_figures {*}$lists]
}
