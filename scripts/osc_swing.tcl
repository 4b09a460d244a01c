# osc_swing: tank swing, AAC residual and tail margin over a code sweep

package require Tcl 8.6

namespace eval osc_swing {
    namespace export plan peaks amplitude line settled worst check_samples

    # Mismatch samples run at these points only: both window ends at code 31, 16 and 0. Every
    # nominal run checks that its own worst points lie within the tolerance of them
    # (check_samples); the tolerance is about twice the point-to-point scatter of the settled
    # estimate. With three varactor groups the extremes moved to the middle codes at some
    # corners (greatest at code 19, 1.35 V, at ss 27 C), hence code 16 at both ends.
    variable sample_points {{31 0.35} {16 0.35} {0 1.35} {16 1.35}}
    variable tolerance 0.010
}

# Sweep: every code upward at vctrl 0.35 V, then every code downward at 1.35 V. A sample
# run starts as the sweep does, at code 0 and 0.35 V, so that the start-up that gives the
# detector's gain is the sweep's own, and then visits the sample points. Starting at code 31
# read about 30 mV above the sweep there. Each point dwells, and is read over the end of
# its dwell. A bank switch that turns on waits for its drains to fall through the 20 kOhm bias
# resistors, about 0.6 ns for each unit of its weight, so a code step dwells 2 ns longer
# for each unit of the largest bit that changes.
proc osc_swing::plan {mode} {
    variable sample_points
    set settle 350e-9
    set ramp 60e-9
    if {$mode eq "sweep"} {
        set dwell 10e-9
        set order {}
        for {set code 0} {$code < 32} {incr code} {
            lappend order [list $code 0.35]
        }
        for {set code 31} {$code >= 0} {incr code -1} {
            lappend order [list $code 1.35]
        }
    } elseif {$mode eq "sample"} {
        set dwell 60e-9
        set order [concat {{0 0.35}} $sample_points]
    } else {
        error "osc_swing: plan mode must be sweep or sample, not \"$mode\""
    }

    # the first point also carries the start-up, the first at a new vctrl the ramp
    set points {}
    set t 0.0
    set previous ""
    foreach pair $order {
        lassign $pair code vctrl
        set start $t
        if {$previous eq ""} {
            set t [expr {$t + $settle}]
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
            set t [expr {$t + $dwell + $weight * 2e-9 + ($vctrl != $lastVctrl ? $ramp : 0.0)}]
        }
        lappend points [dict create code $code vctrl $vctrl start $start end $t]
        set previous $pair
    }
    return [dict create points $points window 4e-9 ramp $ramp settle $settle tstop $t]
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

# Swing at which the AAC's integrator would stop: the detector error less its null, over the
# detector's gain, is what the swing still has to move.
proc osc_swing::settled {amplitude error null gain} {
    if {$gain <= 0} {
        error "osc_swing: detector gain $gain is not positive"
    }
    return [expr {$amplitude - ($error - $null) / $gain}]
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
