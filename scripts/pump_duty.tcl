# pump_duty: the pump's average current at a held duty, period by period

package require Tcl 8.6

namespace eval pump_duty {
    namespace export period_currents judge
}

# Tcl takes NaN and Inf as doubles, which ngspice writes after a failed point
proc pump_duty::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

# Mean current of each period [t0 + i T, t0 + (i+1) T] for i < n, trapezoidal, in one pass.
# The samples must cover every period and rise strictly in time.
proc pump_duty::period_currents {times current t0 period n} {
    if {[llength $times] != [llength $current]} {
        error "pump_duty: [llength $times] times against [llength $current] currents"
    }
    if {$period <= 0 || $n < 1} {
        error "pump_duty: period $period and count $n must be positive"
    }
    set t1 [expr {$t0 + $n * $period}]
    if {[llength $times] < 2 || [lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        error "pump_duty: the samples do not cover $t0 to $t1"
    }

    set result {}
    set k 0
    set boundary [expr {$t0 + $period}]
    set charge 0.0
    set tPrevious ""
    set iPrevious ""
    foreach t $times i $current {
        if {![finite $t] || ![finite $i]} {
            error "pump_duty: sample \"$t $i\" is not numeric"
        }
        if {$tPrevious ne "" && $t <= $tPrevious} {
            error "pump_duty: time falls or repeats at $t"
        }
        if {$tPrevious eq "" || $t <= $t0} {
            set tPrevious $t
            set iPrevious $i
            continue
        }

        # a segment can end one or more periods
        set a [expr {max($tPrevious, $t0)}]
        set ia [expr {$tPrevious >= $t0 ? $iPrevious
            : $iPrevious + ($i - $iPrevious) * ($t0 - $tPrevious) / ($t - $tPrevious)}]
        while {$k < $n && $t >= $boundary} {
            set ib [expr {$iPrevious + ($i - $iPrevious) * ($boundary - $tPrevious) / ($t - $tPrevious)}]
            set charge [expr {$charge + 0.5 * ($ia + $ib) * ($boundary - $a)}]
            lappend result [expr {$charge / $period}]
            incr k
            set charge 0.0
            set a $boundary
            set ia $ib
            set boundary [expr {$t0 + ($k + 1) * $period}]
        }
        if {$k == $n} {
            break
        }
        set charge [expr {$charge + 0.5 * ($ia + $i) * ($t - $a)}]
        set tPrevious $t
        set iPrevious $i
    }
    if {[llength $result] != $n} {
        error "pump_duty: [llength $result] whole periods of $n"
    }
    return $result
}

# Mean of the period currents against the nominal, and their peak-to-peak as the limit-cycle
# measure, both relative to the nominal. The case passes when the mean is within tolerance
# of the nominal and the peak-to-peak within bound.
proc pump_duty::judge {currents nominal tolerance bound} {
    if {[llength $currents] < 2} {
        error "pump_duty: [llength $currents] period currents, at least 2 are needed"
    }
    if {![finite $nominal] || $nominal == 0} {
        error "pump_duty: nominal current \"$nominal\" is not a nonzero number"
    }
    foreach value $currents {
        if {![finite $value]} {
            error "pump_duty: period current \"$value\" is not numeric"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$currents] / double([llength $currents])}]
    set sorted [lsort -real $currents]
    set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    set error [expr {$mean / $nominal - 1.0}]
    set ripple [expr {$spread / abs($nominal)}]
    return [dict create mean $mean error $error spread $spread ripple $ripple \
        settled [expr {abs($error) <= $tolerance}] steady [expr {$ripple <= $bound}]]
}
