# lockwin: flags and clock pulses of the lock window from wrdata columns

package require Tcl 8.6

namespace eval lockwin {}

# 1 where the waveform is above level at each check time, else 0
proc lockwin::levels {times values level checks} {
    set result {}
    foreach t $checks {
        lappend result [expr {[measure::value_at $times $values $t] > $level}]
    }
    return $result
}

# checks where seen differs from expected, both lists of 0 and 1
proc lockwin::flag_errors {expected seen} {
    if {[llength $expected] != [llength $seen]} {
        error "lockwin: [llength $expected] expected flags against [llength $seen] seen"
    }
    set errors 0
    foreach e $expected s $seen {
        if {$e ni {0 1} || $s ni {0 1}} {
            error "lockwin: flags must be 0 or 1, not \"$e\" and \"$s\""
        }
        incr errors [expr {$e != $s}]
    }
    return $errors
}

# 1 when the waveform stays above level over [t0, t1], 0 when it stays below, and
# "mixed" when it crosses the level in that time
proc lockwin::steady {times values level t0 t1} {
    set above 0
    set below 0
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$v > $level} {
            incr above
        } else {
            incr below
        }
    }
    if {$above + $below == 0} {
        error "lockwin: no point between $t0 and $t1"
    }
    if {$below == 0} {
        return 1
    }
    if {$above == 0} {
        return 0
    }
    return mixed
}

# narrowest whole low and whole high pulse of a clock, as {low high}
proc lockwin::pulse_min {times values level} {
    set edges {}
    foreach t [measure::crossings $times $values $level rise] {
        lappend edges [list $t rise]
    }
    foreach t [measure::crossings $times $values $level fall] {
        lappend edges [list $t fall]
    }
    set edges [lsort -real -index 0 $edges]
    set low {}
    set high {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lassign $a ta da
        lassign $b tb db
        if {$da eq "fall" && $db eq "rise"} {
            lappend low [expr {$tb - $ta}]
        } elseif {$da eq "rise" && $db eq "fall"} {
            lappend high [expr {$tb - $ta}]
        }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "lockwin: the clock has no whole low and high pulse"
    }
    return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::min {*}$high]]
}
