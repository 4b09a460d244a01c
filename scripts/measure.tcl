# measure: waveform measurements on ngspice wrdata files

package require Tcl 8.6

namespace eval measure {
    namespace export read_columns crossings phase_errors paired_errors worst_abs settle_time \
        cycle_counts mid_boundaries correction_sign value_at mean average_power duty frequency \
        target_vctrl first_edge_error phase_drift envelope_settle
}

# wrdata file, header line of names, then one row of numbers per time point
proc measure::read_columns {file names} {
    if {![file isfile $file]} {
        error "measure: no such file: $file"
    }
    set chan [open $file r]
    try {
        set text [read $chan]
    } finally {
        close $chan
    }

    set lines [split [string trim $text] \n]
    set header [lindex $lines 0]
    if {[llength $header] == 0} {
        error "measure: $file is empty"
    }
    set width [llength $header]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "measure: $file has no column \"$name\" (columns: $header)"
        }
        lappend indices $index
    }

    set columns [lrepeat [llength $names] {}]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[llength $line] != $width} {
            error "measure: $file line $lineNumber has [llength $line] fields, expected $width"
        }
        foreach field $line {
            # Tcl takes NaN and Inf as doubles, which ngspice writes after a failed point.
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "measure: $file line $lineNumber has a non-numeric field \"$field\""
            }
        }
        set column 0
        foreach index $indices {
            lset columns $column end+1 [lindex $line $index]
            incr column
        }
    }
    if {$lineNumber < 3} {
        error "measure: $file has [expr {$lineNumber - 1}] rows, at least 2 are needed"
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# linearly interpolated crossing times of one level
proc measure::crossings {times values level dir} {
    if {$dir ni {rise fall}} {
        error "measure: crossing direction must be rise or fall, not \"$dir\""
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$dir eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# signed t_fb - t_ref to the nearest fb edge, positive when fb is late
proc measure::phase_errors {refEdges fbEdges} {
    if {[llength $fbEdges] == 0} {
        error "measure: no feedback edges to compare with"
    }
    set result {}
    set last [expr {[llength $fbEdges] - 1}]
    set k 0
    foreach tRef $refEdges {
        while {$k < $last
               && abs([lindex $fbEdges $k+1] - $tRef) <= abs([lindex $fbEdges $k] - $tRef)} {
            incr k
        }
        lappend result [expr {[lindex $fbEdges $k] - $tRef}]
    }
    return $result
}

proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure: worst of an empty list"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# time of the last error outside the limit; the first time when none is
proc measure::settle_time {times errors limit} {
    if {[llength $times] == 0 || [llength $times] != [llength $errors]} {
        error "measure: settle_time needs equal, non-empty lists of times and errors"
    }
    if {abs([lindex $errors end]) > $limit} {
        error "measure: error still [lindex $errors end] at the last edge, outside $limit"
    }
    set result [lindex $times 0]
    foreach time $times error $errors {
        if {abs($error) > $limit} {
            set result $time
        }
    }
    return $result
}

# VCO edges in each feedback period [fb_k, fb_k+1)
proc measure::cycle_counts {vcoEdges fbEdges} {
    if {[llength $fbEdges] < 2} {
        error "measure: cycle counts need two feedback edges or more"
    }
    set result {}
    set i 0
    set n [llength $vcoEdges]
    while {$i < $n && [lindex $vcoEdges $i] < [lindex $fbEdges 0]} {
        incr i
    }
    foreach tEnd [lrange $fbEdges 1 end] {
        set count 0
        while {$i < $n && [lindex $vcoEdges $i] < $tEnd} {
            incr count
            incr i
        }
        lappend result $count
    }
    return $result
}

# Counting boundaries for cycle_counts, one a fb edge, each halfway between the two VCO edges
# around the VCO edge nearest that fb edge (before the first VCO edge, the gap after it is
# taken). The divider's delay can put a VCO edge within a
# picosecond of fb, where counting from fb itself gives 31 and 33 on jitter alone.
proc measure::mid_boundaries {vcoEdges fbEdges} {
    set n [llength $vcoEdges]
    if {$n < 2} {
        error "measure: boundaries need two VCO edges or more"
    }
    set result {}
    set j 0
    foreach t $fbEdges {
        while {$j + 1 < $n && abs([lindex $vcoEdges [expr {$j + 1}]] - $t) <= abs([lindex $vcoEdges $j] - $t)} {
            incr j
        }
        set after [lindex $vcoEdges $j]
        if {$j == 0} {
            set before [expr {2 * $after - [lindex $vcoEdges 1]}]
        } else {
            set before [lindex $vcoEdges [expr {$j - 1}]]
        }
        lappend result [expr {($before + $after) / 2.0}]
    }
    return $result
}

# A late fb (positive error) needs a faster VCO, so vctrl must rise.
proc measure::correction_sign {phaseError deltaV} {
    if {$phaseError == 0 || $deltaV == 0} {
        error "measure: correction sign undefined for phase error $phaseError and vctrl change $deltaV"
    }
    return [expr {($phaseError > 0) == ($deltaV > 0)}]
}

# linear interpolation of a sampled waveform at one time
proc measure::value_at {times values t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {$t < [lindex $times $lo] || $t > [lindex $times $hi]} {
        error "measure: time $t outside the waveform"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set ta [lindex $times $lo]
    set tb [lindex $times $hi]
    set va [lindex $values $lo]
    set vb [lindex $values $hi]
    if {$tb == $ta} {
        return $vb
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# trapezoidal mean of a waveform over [t0, t1]
proc measure::mean {times values t0 t1} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {$t1 <= $t0} {
        error "measure: empty interval from $t0 to $t1"
    }
    set tPrevious $t0
    set vPrevious [value_at $times $values $t0]
    set area 0.0
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $vPrevious) * ($t - $tPrevious)}]
        set tPrevious $t
        set vPrevious $v
    }
    set vEnd [value_at $times $values $t1]
    set area [expr {$area + 0.5 * ($vEnd + $vPrevious) * ($t1 - $tPrevious)}]
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::average_power {times current vdd t0 t1} {
    return [expr {$vdd * [mean $times $current $t0 $t1]}]
}

# percent of time above the level, over whole periods from the first to the last rising edge
proc measure::duty {times values level t0 t1} {
    set rises {}
    foreach t [crossings $times $values $level rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend rises $t
        }
    }
    if {[llength $rises] < 2} {
        error "measure: duty needs two rising edges between $t0 and $t1, found [llength $rises]"
    }
    set falls [crossings $times $values $level fall]

    set high 0.0
    set k 0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        while {$k < [llength $falls] && [lindex $falls $k] <= $rise} {
            incr k
        }
        if {$k == [llength $falls] || [lindex $falls $k] > $next} {
            error "measure: no falling edge between rising edges at $rise and $next"
        }
        set high [expr {$high + [lindex $falls $k] - $rise}]
    }
    return [expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}]
}

# Phase errors of a lock run. Only reference edges with half a period of waveform on each
# side are kept, because an edge near either end may have lost its feedback partner and
# would pair with the wrong one.
proc measure::paired_errors {data level} {
    set times [dict get $data time]
    set refEdges [crossings $times [dict get $data ref] $level rise]
    set fbEdges [crossings $times [dict get $data fb] $level rise]
    if {[llength $refEdges] < 2 || [llength $fbEdges] < 1} {
        error "measure: [llength $refEdges] reference and [llength $fbEdges] feedback edges, too few to pair"
    }

    set periods {}
    foreach a [lrange $refEdges 0 end-1] b [lrange $refEdges 1 end] {
        lappend periods [expr {$b - $a}]
    }
    set period [lindex [lsort -real $periods] [expr {[llength $periods] / 2}]]
    set first [lindex $times 0]
    set last [lindex $times end]
    set kept {}
    foreach edge $refEdges {
        if {$edge - $period / 2 >= $first && $edge + $period / 2 <= $last} {
            lappend kept $edge
        }
    }
    if {[llength $kept] == 0} {
        error "measure: no reference edge has half a period of waveform on each side"
    }
    return [list $kept [phase_errors $kept $fbEdges]]
}

# mean frequency from the rising zero crossings inside [t0, t1]
proc measure::frequency {times values t0 t1} {
    set edges {}
    foreach t [crossings $times $values 0.0 rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend edges $t
        }
    }
    if {[llength $edges] < 3} {
        error "measure: frequency needs three rising crossings between $t0 and $t1, found [llength $edges]"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# vctrl where the line through two (vctrl, f) points reaches the target frequency
proc measure::target_vctrl {v1 f1 v2 f2 target} {
    foreach value [list $v1 $f1 $v2 $f2 $target] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "measure: \"$value\" is not a number"
        }
    }
    if {$v1 == $v2 || $f1 == $f2} {
        error "measure: no slope between ($v1, $f1) and ($v2, $f2)"
    }
    set slope [expr {($f2 - $f1) / double($v2 - $v1)}]
    return [list [expr {$v1 + ($target - $f1) / $slope}] $slope]
}

# first feedback edge after t0 less the reference edge nearest to it
proc measure::first_edge_error {refEdges fbEdges t0} {
    set first ""
    foreach t $fbEdges {
        if {$t > $t0} {
            set first $t
            break
        }
    }
    if {$first eq ""} {
        error "measure: no feedback edge after $t0"
    }
    if {[llength $refEdges] == 0} {
        error "measure: no reference edge to compare with"
    }
    set nearest [lindex $refEdges 0]
    foreach t $refEdges {
        if {abs($t - $first) < abs($nearest - $first)} {
            set nearest $t
        }
    }
    return [expr {$first - $nearest}]
}

# Movement of the phase error over the last ten reference cycles, from the least-squares
# line through the last ten errors, so the ripple of single cycles does not count.
proc measure::phase_drift {errors} {
    if {[llength $errors] < 10} {
        error "measure: phase drift needs ten errors, got [llength $errors]"
    }
    set lastTen [lrange $errors end-9 end]
    foreach e $lastTen {
        if {![string is double -strict $e] || [string match -nocase *n* $e]} {
            error "measure: phase error \"$e\" is not a number"
        }
    }
    set sum 0.0
    foreach e $lastTen {
        set sum [expr {$sum + $e}]
    }
    set mean [expr {$sum / 10.0}]
    set num 0.0
    set den 0.0
    set k 0
    foreach e $lastTen {
        set x [expr {$k - 4.5}]
        set num [expr {$num + $x * ($e - $mean)}]
        set den [expr {$den + $x * $x}]
        incr k
    }
    return [expr {10.0 * $num / $den}]
}

# Settling of a step response from an envelope fitted over the window start..stop: a damped
# pair and one real pole, values = c1 e^-as cos ws + c2 e^-as sin ws + c3 e^-s/tau with s from
# start, taken about the response's final value. The settling time is where the envelope
# sqrt(c1^2 + c2^2) e^-as + |c3| e^-s/tau falls to band, counted from t0; before start it is
# the fit carried back. Returns a dict with settle, decay (1/a), period (2 pi/w), pole (tau),
# the pair's and the pole's amplitudes at start, and the rms residual.
#
# A record whose rms residual passes a third of the band is refused, since its envelope
# would then rest on the misfit rather than on the response.
proc measure::envelope_settle {times values t0 start stop band} {
    foreach name {t0 start stop band} {
        set value [set $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "measure: $name \"$value\" is not a number"
        }
    }
    if {$band <= 0 || $stop <= $start || $start < $t0} {
        error "measure: envelope window [list $t0 $start $stop] or band $band makes no sense"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set ss {}
    set ys {}
    set last {}
    foreach t $times y $values {
        foreach value [list $t $y] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "measure: sample \"$value\" is not a number"
            }
        }
        if {$last ne "" && $t <= $last} {
            error "measure: the samples are not in time order at $t s"
        }
        set last $t
        if {$t >= $start && $t <= $stop} {
            lappend ss [expr {$t - $start}]
            lappend ys $y
        }
    }
    if {$last eq "" || $last < $stop} {
        error "measure: the record ends at [expr {$last eq {} ? {its start} : "$last s"}], before the envelope window's end at $stop s"
    }
    if {[llength $ss] < 20} {
        error "measure: [llength $ss] samples in the envelope window, 20 are needed"
    }
    set span [expr {$stop - $start}]

    # coarse grid in decay, period and pole, then the simplex from the best point
    set best {}
    foreach decay [measure::log_grid 20e-9 4e-6 12] {
        foreach period [measure::log_grid 80e-9 [expr {2 * $span}] 14] {
            foreach pole [measure::log_grid 20e-9 8e-6 10] {
                set fit [measure::pair_pole $ss $ys $decay $period $pole]
                if {$fit ne "" && ($best eq "" || [lindex $fit 0] < [lindex $best 0])} {
                    set best $fit
                    set point [list [expr {log($decay)}] [expr {log($period)}] [expr {log($pole)}]]
                }
            }
        }
    }
    if {$best eq ""} {
        error "measure: no damped pair and pole fits the envelope window"
    }
    set bounds [list [list [expr {log(10e-9)}] [expr {log(20e-6)}]] \
        [list [expr {log(60e-9)}] [expr {log(3 * $span)}]] [list [expr {log(10e-9)}] [expr {log(40e-6)}]]]
    lassign [measure::simplex $ss $ys $point $bounds] point best
    lassign $point logDecay logPeriod logPole
    lassign $best sse c1 c2 c3
    set decay [expr {exp($logDecay)}]
    set period [expr {exp($logPeriod)}]
    set pole [expr {exp($logPole)}]
    set rms [expr {sqrt($sse / [llength $ss])}]
    if {$rms > $band / 3.0} {
        error [format "measure: the fitted envelope misses the record by %.3g rms, more than a third of the band %.3g" $rms $band]
    }

    # the envelope only falls, so bisect its crossing between t0 and the record's end
    set pair [expr {hypot($c1, $c2)}]
    set tail [expr {abs($c3)}]
    set low [expr {$t0 - $start}]
    set high [expr {$last - $start}]
    if {[measure::envelope_at $pair $decay $tail $pole $low] <= $band} {
        error "measure: the fitted envelope starts inside the band, so it does not describe the step"
    }
    if {[measure::envelope_at $pair $decay $tail $pole $high] > $band} {
        error [format "measure: the fitted envelope is still outside the band at the record's end (%.3g against %.3g)" \
            [measure::envelope_at $pair $decay $tail $pole $high] $band]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[measure::envelope_at $pair $decay $tail $pole $middle] > $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create settle [expr {$start + $high - $t0}] decay $decay period $period pole $pole \
        pair $pair tail $tail rms $rms]
}

proc measure::envelope_at {pair decay tail pole s} {
    return [expr {$pair * exp(-$s / $decay) + $tail * exp(-$s / $pole)}]
}

proc measure::log_grid {from to count} {
    set ratio [expr {log($to / $from) / ($count - 1)}]
    set grid {}
    for {set i 0} {$i < $count} {incr i} {
        lappend grid [expr {$from * exp($i * $ratio)}]
    }
    return $grid
}

# Least squares of the pair and pole amplitudes for fixed decay, period and pole:
# {sse c1 c2 c3}, or nothing where the three shapes are not independent
proc measure::pair_pole {ss ys decay period pole} {
    set w [expr {2 * acos(-1) / $period}]
    foreach name {aa ab ac bb bc cc ay by cy} {
        set $name 0.0
    }
    foreach s $ss y $ys {
        set damp [expr {exp(-$s / $decay)}]
        set a [expr {$damp * cos($w * $s)}]
        set b [expr {$damp * sin($w * $s)}]
        set c [expr {exp(-$s / $pole)}]
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set ac [expr {$ac + $a * $c}]
        set bb [expr {$bb + $b * $b}]
        set bc [expr {$bc + $b * $c}]
        set cc [expr {$cc + $c * $c}]
        set ay [expr {$ay + $a * $y}]
        set by [expr {$by + $b * $y}]
        set cy [expr {$cy + $c * $y}]
    }
    set det [expr {$aa * ($bb * $cc - $bc * $bc) - $ab * ($ab * $cc - $bc * $ac) + $ac * ($ab * $bc - $bb * $ac)}]
    if {abs($det) <= 1e-12 * $aa * $bb * $cc} {
        return {}
    }
    set c1 [expr {($ay * ($bb * $cc - $bc * $bc) - $ab * ($by * $cc - $bc * $cy) + $ac * ($by * $bc - $bb * $cy)) / $det}]
    set c2 [expr {($aa * ($by * $cc - $cy * $bc) - $ay * ($ab * $cc - $bc * $ac) + $ac * ($ab * $cy - $by * $ac)) / $det}]
    set c3 [expr {($aa * ($bb * $cy - $bc * $by) - $ab * ($ab * $cy - $by * $ac) + $ay * ($ab * $bc - $bb * $ac)) / $det}]
    set sse 0.0
    foreach s $ss y $ys {
        set damp [expr {exp(-$s / $decay)}]
        set r [expr {$y - $damp * ($c1 * cos($w * $s) + $c2 * sin($w * $s)) - $c3 * exp(-$s / $pole)}]
        set sse [expr {$sse + $r * $r}]
    }
    return [list $sse $c1 $c2 $c3]
}

# Nelder-Mead on the logs of decay, period and pole inside bounds, from point; returns the
# best point and its {sse c1 c2 c3}. A fixed count of steps keeps the run time known.
proc measure::simplex {ss ys point bounds} {
    set vertices {}
    for {set k -1} {$k < 3} {incr k} {
        set p $point
        if {$k >= 0} {
            lset p $k [expr {[lindex $p $k] + 0.3}]
        }
        lappend vertices [measure::simplex_vertex $ss $ys $bounds $p]
    }
    for {set step 0} {$step < 240} {incr step} {
        set vertices [lsort -real -index 0 $vertices]
        set centre {0.0 0.0 0.0}
        foreach vertex [lrange $vertices 0 2] {
            set centre [lmap c $centre x [lindex $vertex 1] {expr {$c + $x / 3.0}}]
        }
        lassign [lindex $vertices end] worstCost worst
        set trials {}
        foreach factor {1.0 2.0 -0.5} {
            dict set trials $factor [measure::simplex_vertex $ss $ys $bounds \
                [lmap c $centre x $worst {expr {$c + $factor * ($c - $x)}}]]
        }
        set reflected [dict get $trials 1.0]
        set expanded [dict get $trials 2.0]
        set contracted [dict get $trials -0.5]
        if {[lindex $reflected 0] < [lindex $vertices 0 0]} {
            lset vertices end [expr {[lindex $expanded 0] < [lindex $reflected 0] ? $expanded : $reflected}]
        } elseif {[lindex $reflected 0] < [lindex $vertices 2 0]} {
            lset vertices end $reflected
        } elseif {[lindex $contracted 0] < $worstCost} {
            lset vertices end $contracted
        } else {
            set first [lindex $vertices 0 1]
            for {set k 1} {$k < 4} {incr k} {
                lset vertices $k [measure::simplex_vertex $ss $ys $bounds \
                    [lmap a $first x [lindex $vertices $k 1] {expr {($a + $x) / 2}}]]
            }
        }
    }
    set vertices [lsort -real -index 0 $vertices]
    return [list [lindex $vertices 0 1] [lindex $vertices 0 2]]
}

# {cost point fit} of one simplex point; outside the bounds or with dependent shapes the
# cost is huge
proc measure::simplex_vertex {ss ys bounds p} {
    foreach x $p range $bounds {
        if {$x < [lindex $range 0] || $x > [lindex $range 1]} {
            return [list 1e300 $p {}]
        }
    }
    lassign $p d q r
    set fit [measure::pair_pole $ss $ys [expr {exp($d)}] [expr {exp($q)}] [expr {exp($r)}]]
    if {$fit eq ""} {
        return [list 1e300 $p {}]
    }
    return [list [lindex $fit 0] $p $fit]
}
