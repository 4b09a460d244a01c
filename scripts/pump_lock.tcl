# pump_lock: charge a reference period against fb's skew, for the pump in lock

package require Tcl 8.6

namespace eval pump_lock {}

proc pump_lock::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "pump_lock: $what has a value \"$value\" that is not a number"
        }
    }
}

# t_fb - t_ref at each reference edge, from the nearest fb edge, positive when fb is late
proc pump_lock::skews {refEdges fbEdges period} {
    if {[llength $refEdges] == 0 || [llength $fbEdges] == 0} {
        error "pump_lock: [llength $refEdges] ref and [llength $fbEdges] fb edges"
    }
    set result {}
    foreach tRef $refEdges skew [measure::phase_errors $refEdges $fbEdges] {
        if {abs($skew) >= $period / 2} {
            error [format "pump_lock: no fb edge within half a period of the ref edge at %.4g s" $tRef]
        }
        lappend result $skew
    }
    return $result
}

# Charge into vcp in the period of each reference edge, from lead ahead of the edge, so
# that an early fb's pulse falls in its own period
proc pump_lock::charges {times current refEdges period lead} {
    if {[llength $times] != [llength $current] || [llength $times] < 2} {
        error "pump_lock: [llength $times] times against [llength $current] currents"
    }
    numbers $current "the pump current"
    set result {}
    foreach t $refEdges {
        set from [expr {$t - $lead}]
        set to [expr {$from + $period}]
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error [format "pump_lock: the period of the ref edge at %.4g s is not all in the run" $t]
        }
        lappend result [expr {[measure::mean $times $current $from $to] * $period}]
    }
    return $result
}

# Charge left on a capacitance cout at vcp over each period, cout times vcp's change across
# the same windows as charges
proc pump_lock::stored {times vcp refEdges period lead cout} {
    if {[llength $times] != [llength $vcp] || [llength $times] < 2} {
        error "pump_lock: [llength $times] times against [llength $vcp] vcp samples"
    }
    numbers $vcp "vcp"
    numbers [list $cout] "the pump's capacitance"
    if {$cout < 0} {
        error "pump_lock: the pump's capacitance $cout F is negative"
    }
    set result {}
    foreach t $refEdges {
        set from [expr {$t - $lead}]
        set to [expr {$from + $period}]
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error [format "pump_lock: the period of the ref edge at %.4g s is not all in the run" $t]
        }
        lappend result [expr {$cout * ([measure::value_at $times $vcp $to] - [measure::value_at $times $vcp $from])}]
    }
    return $result
}

# least-squares slope and the mean point of {x y} pairs
proc pump_lock::line {points} {
    set n [llength $points]
    set sx 0.0
    set sy 0.0
    foreach p $points {
        lassign $p x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach p $points {
        lassign $p x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [list [expr {$sxy / $sxx}] $mx $my]
}

# Static offset and the two gains from {skew charge} points. The charge's sign splits the
# points, UP's gain is the slope over the positive ones and DN's over the rest, and the
# offset is the mean of the two lines' zero crossings. zero is the charge at zero skew on its
# side's line. Returns a dict of offset (s), up and down (A) and zero (C).
proc pump_lock::gains {skews charges {span 100e-12}} {
    if {[llength $skews] != [llength $charges]} {
        error "pump_lock: [llength $skews] skews against [llength $charges] charges"
    }
    numbers $skews "the skews"
    numbers $charges "the charges"
    set points [lsort -real -index 0 [lmap s $skews q $charges {list $s $q}]]

    # charge must change sign once, from DN's side to UP's
    set last -1
    set first -1
    set index 0
    foreach p $points {
        if {[lindex $p 1] <= 0} {
            set last $index
        } elseif {$first < 0} {
            set first $index
        }
        incr index
    }
    if {$last < 0 || $first < 0 || $last >= $first} {
        error "pump_lock: the charges do not change sign once from fb early to fb late"
    }
    set result [dict create]
    foreach side {up down} from [list $first 0] to [list end $last] {
        set chosen [lrange $points $from $to]
        set low [lindex $chosen 0 0]
        set high [lindex $chosen end 0]
        if {[llength $chosen] < 2 || $high - $low < $span} {
            error [format "pump_lock: %s's side has %d points over %.0f ps, too few for a slope" \
                $side [llength $chosen] [expr {($high - $low) * 1e12}]]
        }
        lassign [line $chosen] slope mx my
        if {!($slope > 0)} {
            error [format "pump_lock: %s's slope is %.3g A, not positive" $side $slope]
        }
        dict set result $side $slope
        set at($side) [expr {$my - $slope * $mx}]
        set crossing($side) [expr {$mx - $my / $slope}]
    }
    set offset [expr {($crossing(up) + $crossing(down)) / 2}]
    dict set result offset $offset
    dict set result zero [expr {$offset <= 0 ? $at(up) : $at(down)}]
    return $result
}

# Static offset by linear interpolation between the two neighbouring skews whose charges
# change sign, from fb early to fb late. The long pulses of the outer skews bend each side's
# line, so the lines' zero crossings sit tens of ps off the pump's own balance point.
proc pump_lock::crossing {skews charges} {
    if {[llength $skews] != [llength $charges] || [llength $skews] < 2} {
        error "pump_lock: [llength $skews] skews against [llength $charges] charges"
    }
    numbers $skews "the skews"
    numbers $charges "the charges"
    set points [lsort -real -index 0 [lmap s $skews q $charges {list $s $q}]]
    set found {}
    foreach below [lrange $points 0 end-1] above [lrange $points 1 end] {
        lassign $below s0 q0
        lassign $above s1 q1
        if {$q0 <= 0 && $q1 > 0} {
            lappend found [expr {$s0 - $q0 * ($s1 - $s0) / ($q1 - $q0)}]
        } elseif {$q0 > 0 && $q1 <= 0} {
            error [format "pump_lock: the charge falls from %.3g to %.3g C as fb moves later" $q0 $q1]
        }
    }
    if {[llength $found] != 1} {
        error "pump_lock: the charges change sign [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Width of each pulse that rises in [t0, t1], at level
proc pump_lock::pulses {times values level t0 t1} {
    set falls [measure::crossings $times $values $level fall]
    set widths {}
    foreach rise [measure::crossings $times $values $level rise] {
        if {$rise < $t0 || $rise >= $t1} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    return $widths
}

# Reset pulse: the shorter of UP's and DN's pulses in each period, as a mean. A period
# without both pulses fails, since the detector then missed an edge.
proc pump_lock::reset_pulse {times up down level refEdges period lead} {
    numbers $up "UP"
    numbers $down "DN"
    if {[llength $refEdges] == 0} {
        error "pump_lock: no reference edges for the reset pulse"
    }
    set shorter {}
    foreach t $refEdges {
        set from [expr {$t - $lead}]
        set to [expr {$from + $period}]
        set upWidths [pulses $times $up $level $from $to]
        set downWidths [pulses $times $down $level $from $to]
        if {[llength $upWidths] != 1 || [llength $downWidths] != 1} {
            error [format "pump_lock: %d UP and %d DN pulses in the period of the ref edge at %.4g s" \
                [llength $upWidths] [llength $downWidths] $t]
        }
        lappend shorter [expr {min([lindex $upWidths 0], [lindex $downWidths 0])}]
    }
    return [expr {[tcl::mathop::+ {*}$shorter] / [llength $shorter]}]
}
