# kvco: oscillator frequency and local tuning slope from a sampled tuning curve

package require Tcl 8.6

namespace eval kvco {
    namespace export frequency local_slope lock_point
}

proc kvco::check_numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "kvco: $what holds \"$value\", which is not a number"
        }
    }
}

# mean frequency over whole cycles between the first and last rising edge in [t1, t2]
proc kvco::frequency {edges t1 t2} {
    check_numbers edges $edges
    set inside {}
    foreach edge $edges {
        if {$edge >= $t1 && $edge <= $t2} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "kvco: [llength $inside] rising edges between $t1 and $t2, at least 3 are needed"
    }
    set span [expr {[lindex $inside end] - [lindex $inside 0]}]
    if {$span <= 0} {
        error "kvco: edges between $t1 and $t2 are not in time order"
    }
    return [expr {([llength $inside] - 1) / $span}]
}

# Least-squares quadratic c0 + c1 x + c2 x^2 in x = volts - v through the points nearest v
proc kvco::quadratic {volts freqs v points} {
    check_numbers volts $volts
    check_numbers freqs $freqs
    check_numbers voltage [list $v]
    set n [llength $volts]
    if {$n != [llength $freqs]} {
        error "kvco: $n voltages against [llength $freqs] frequencies"
    }
    if {$n < 3 || $points < 3} {
        error "kvco: a local fit needs 3 or more points, got [expr {min($n, $points)}]"
    }
    foreach a [lrange $volts 0 end-1] b [lrange $volts 1 end] {
        if {$b <= $a} {
            error "kvco: voltages must rise, $b follows $a"
        }
    }

    set order {}
    for {set i 0} {$i < $n} {incr i} {
        lappend order [list [expr {abs([lindex $volts $i] - $v)}] $i]
    }
    set s [lrepeat 5 0.0]
    set t [lrepeat 3 0.0]
    foreach pair [lrange [lsort -real -index 0 $order] 0 [expr {min($points, $n) - 1}]] {
        set i [lindex $pair 1]
        set x [expr {[lindex $volts $i] - $v}]
        set y [lindex $freqs $i]
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $y * $x ** $k}]
        }
    }

    # Cramer's rule on the 3x3 normal equations
    lassign $s s0 s1 s2 s3 s4
    lassign $t t0 t1 t2
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {abs($det) < 1e-30} {
        error "kvco: the points near $v do not fix a quadratic"
    }
    set c0 [expr {($t0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $det}]
    set c1 [expr {($s0 * ($t1 * $s4 - $s3 * $t2) - $t0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)) / $det}]
    set c2 [expr {($s0 * ($s2 * $t2 - $t1 * $s3) - $s1 * ($s1 * $t2 - $t1 * $s2) + $t0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    return [list $c0 $c1 $c2]
}

# Slope at v of the local quadratic. A chord over the whole window would mislead, because
# the slope can halve from one end to the other.
proc kvco::local_slope {volts freqs v {points 3}} {
    return [lindex [quadratic $volts $freqs $v $points] 1]
}

# Voltage where a rising tuning curve crosses the target, and the local slope there.
# Returns {} when the target lies outside the sampled range.
proc kvco::lock_point {volts freqs target {points 3}} {
    check_numbers freqs $freqs
    check_numbers target [list $target]
    set n [llength $volts]
    if {$n != [llength $freqs] || $n < 3} {
        error "kvco: lock point needs 3 or more voltage and frequency pairs, got $n and [llength $freqs]"
    }
    foreach a [lrange $freqs 0 end-1] b [lrange $freqs 1 end] {
        if {$b <= $a} {
            error "kvco: frequency falls from $a to $b, so the tuning curve is not monotonic"
        }
    }
    if {$target < [lindex $freqs 0] || $target > [lindex $freqs end]} {
        return {}
    }

    # linear start, then Newton steps on the local quadratic
    set k 0
    while {[lindex $freqs $k+1] < $target} {
        incr k
    }
    set va [lindex $volts $k]
    set vb [lindex $volts $k+1]
    set fa [lindex $freqs $k]
    set fb [lindex $freqs $k+1]
    set v [expr {$va + ($target - $fa) * ($vb - $va) / ($fb - $fa)}]
    for {set step 0} {$step < 20} {incr step} {
        lassign [quadratic $volts $freqs $v $points] f slope
        set dv [expr {($target - $f) / $slope}]
        set v [expr {min(max($v + $dv, [lindex $volts 0]), [lindex $volts end])}]
        if {abs($dv) < 1e-7} {
            break
        }
    }
    return [list $v [local_slope $volts $freqs $v $points]]
}
