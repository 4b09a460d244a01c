# measure: waveform measurements on ngspice wrdata files

package require Tcl 8.6

namespace eval measure {
    namespace export read_columns crossings phase_errors paired_errors worst_abs settle_time \
        cycle_counts correction_sign value_at mean average_power duty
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
