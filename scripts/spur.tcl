# spur: reference spur of the loop in lock from vctrl ripple and the oscillator's gain

package require Tcl 8.6

namespace eval spur {
    namespace export frequency local_slope phasor harmonic net_charges static_offset pulse_width dbc sample_check
}

# mean frequency from the rising zero crossings inside [t0, t1]
proc spur::frequency {times values t0 t1} {
    set edges {}
    foreach t [measure::crossings $times $values 0.0 rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend edges $t
        }
    }
    if {[llength $edges] < 3} {
        error "spur: [llength $edges] rising zero crossings between $t0 and $t1, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Local slope in Hz/V from frequencies at v - dv, v + dv and v - dv again. The two low
# readings are averaged, so a drift that is linear in time cancels.
proc spur::local_slope {fLowBefore fHigh fLowAfter dv} {
    if {$dv <= 0} {
        error "spur: voltage step must be positive, not $dv"
    }
    return [expr {($fHigh - 0.5 * ($fLowBefore + $fLowAfter)) / (2.0 * $dv)}]
}

# Harmonic k of a waveform over n whole periods from t0, as {re im} with
# A cos(w t + phi) giving {A cos(phi) -A sin(phi)}. A linear drift is taken out first, its
# slope from the means of the first and last period, which a periodic ripple leaves unchanged.
proc spur::phasor {times values t0 period n k} {
    if {$n < 2} {
        error "spur: harmonic needs two periods or more, not $n"
    }
    set t1 [expr {$t0 + $n * $period}]
    set first [measure::mean $times $values $t0 [expr {$t0 + $period}]]
    set last [measure::mean $times $values [expr {$t1 - $period}] $t1]
    set slope [expr {($last - $first) / (($n - 1) * $period)}]

    set w [expr {2.0 * acos(-1) * $k / $period}]
    set re 0.0
    set im 0.0
    set tPrevious $t0
    set gPrevious [measure::value_at $times $values $t0]
    set inside 0
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set g [expr {$v - $slope * ($t - $t0)}]
        set re [expr {$re + 0.5 * ($g * cos($w * $t) + $gPrevious * cos($w * $tPrevious)) * ($t - $tPrevious)}]
        set im [expr {$im + 0.5 * ($g * sin($w * $t) + $gPrevious * sin($w * $tPrevious)) * ($t - $tPrevious)}]
        set tPrevious $t
        set gPrevious $g
        incr inside
    }
    if {$inside < 8 * $n * $k} {
        error "spur: $inside samples over $n periods, too few for harmonic $k"
    }
    set g [expr {[measure::value_at $times $values $t1] - $slope * ($t1 - $t0)}]
    set re [expr {$re + 0.5 * ($g * cos($w * $t1) + $gPrevious * cos($w * $tPrevious)) * ($t1 - $tPrevious)}]
    set im [expr {$im + 0.5 * ($g * sin($w * $t1) + $gPrevious * sin($w * $tPrevious)) * ($t1 - $tPrevious)}]
    return [list [expr {2.0 * $re / ($t1 - $t0)}] [expr {2.0 * $im / ($t1 - $t0)}]]
}

proc spur::harmonic {times values t0 period n k} {
    lassign [phasor $times $values $t0 $period $n $k] re im
    return [expr {hypot($re, $im)}]
}

# charge of each period [t0 + i T, t0 + (i+1) T]
proc spur::net_charges {times current t0 period n} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$t0 + $i * $period}]
        lappend result [expr {[measure::mean $times $current $a [expr {$a + $period}]] * $period}]
    }
    return $result
}

# skew where the net charge crosses zero, by a straight line through two (skew, charge) points
proc spur::static_offset {skew0 charge0 skew1 charge1} {
    if {$skew1 == $skew0} {
        error "spur: both points have skew $skew0"
    }
    set gain [expr {($charge1 - $charge0) / ($skew1 - $skew0)}]
    if {$gain <= 0} {
        error "spur: net charge falls or stays as fb gets later (gain $gain C/s), so the pump pushes the wrong way"
    }
    return [expr {$skew0 - $charge0 / $gain}]
}

# median width of the high pulses that start inside [t0, t1]
proc spur::pulse_width {times values level t0 t1} {
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set widths {}
    set k 0
    foreach rise $rises {
        if {$rise < $t0 || $rise > $t1} {
            continue
        }
        while {$k < [llength $falls] && [lindex $falls $k] <= $rise} {
            incr k
        }
        if {$k == [llength $falls]} {
            error "spur: pulse from $rise has no falling edge"
        }
        lappend widths [expr {[lindex $falls $k] - $rise}]
    }
    if {[llength $widths] == 0} {
        error "spur: no pulse starts between $t0 and $t1"
    }
    return [lindex [lsort -real $widths] [expr {[llength $widths] / 2}]]
}

# narrowband FM: one sideband of a ripple of amplitude A on vctrl at offset f
proc spur::dbc {kvco amplitude f} {
    if {$kvco <= 0 || $amplitude <= 0 || $f <= 0} {
        error "spur: gain $kvco Hz/V, ripple $amplitude V and offset $f Hz must all be positive"
    }
    return [expr {20.0 * log10($kvco * $amplitude / (2.0 * $f))}]
}

# Spur at the sample point with Kvco at its bound, less the worst spur of the measured
# gains, from {vctrl {kvco K ripple A} ...}. Fails when a measured gain reaches the bound or
# the sample point falls short of the worst by more than the margin.
proc spur::sample_check {points point bound f margin} {
    if {![dict exists $points $point]} {
        error "spur: no ripple at the sample point $point"
    }
    set worst -Inf
    dict for {vc r} $points {
        if {[dict get $r kvco] >= $bound} {
            error [format "spur: Kvco %.1f MHz/V at vctrl %s reaches the bound of %.1f MHz/V" \
                [expr {[dict get $r kvco] / 1e6}] $vc [expr {$bound / 1e6}]]
        }
        set worst [expr {max($worst, [dbc [dict get $r kvco] [dict get $r ripple] $f])}]
    }
    set gap [expr {[dbc $bound [dict get $points $point ripple] $f] - $worst}]
    if {$gap < -$margin} {
        error [format "spur: the sample point %s at the bound lies %.1f dB under the worst spur" $point [expr {-$gap}]]
    }
    return $gap
}
