# This script generated lock.txt, lock_late.txt, cycles.txt, cycles_falling.txt and the garbled copies here (tclsh tests/cases/make_cases.tcl).

set folder [file dirname [info script]]

# piecewise-linear clock of 0 to vdd with 100 ps ramps centred on each edge
proc clock {rises falls vdd} {
    set points {}
    foreach edge [lsort -real -unique [concat $rises $falls]] {
        if {$edge in $rises} {
            lappend points [expr {$edge - 50e-12}] 0.0 [expr {$edge + 50e-12}] $vdd
        } else {
            lappend points [expr {$edge - 50e-12}] $vdd [expr {$edge + 50e-12}] 0.0
        }
    }
    return $points
}

proc value_at {points t} {
    set tPrevious [lindex $points 0]
    set vPrevious [lindex $points 1]
    if {$t <= $tPrevious} {
        return $vPrevious
    }
    foreach {tNext vNext} [lrange $points 2 end] {
        if {$t <= $tNext} {
            return [expr {$vPrevious + ($vNext - $vPrevious) * ($t - $tPrevious) / ($tNext - $tPrevious)}]
        }
        set tPrevious $tNext
        set vPrevious $vNext
    }
    return $vPrevious
}

# every column sampled on the union of all breakpoints, so interpolation is exact
proc write_case {file names signals tStart tStop} {
    set times [list $tStart $tStop]
    foreach points $signals {
        foreach {t v} $points {
            if {$t > $tStart && $t < $tStop} {
                lappend times $t
            }
        }
    }
    set formatted {}
    foreach t $times {
        lappend formatted [format %.6e $t]
    }
    set chan [open $file w]
    puts $chan [join [concat time $names] " "]
    foreach t [lsort -real -unique $formatted] {
        set row [list $t]
        foreach points $signals {
            lappend row [format %.6g [value_at $points $t]]
        }
        puts $chan [join $row " "]
    }
    close $chan
}

proc edges {first period count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $period}]
    }
    return $result
}

set vdd 1.8
set period 8e-9

# lock: 40 reference cycles, fb delays in ps for each edge
set delays {
    400 -300 250 -200 150 -120 100 -90 80 -70
    60 -55 50 -45 40 -35 32 -30 28 -26
    25 -24 23 -22 21 -21 15 -10 9 8
    3 -5 8 -12 6 -4 2 1 -1 2
}
proc lock_case {file delays vdd period} {
    set refRises [edges 5e-9 $period 40]
    set refFalls [edges 9e-9 $period 40]
    set fbRises {}
    set fbFalls {}
    foreach rise $refRises fall $refFalls delay $delays {
        lappend fbRises [expr {$rise + $delay * 1e-12}]
        lappend fbFalls [expr {$fall + $delay * 1e-12}]
    }
    set vctrl {0 0.80 325e-9 0.85}
    write_case $file {ref fb vctrl} \
        [list [clock $refRises $refFalls $vdd] [clock $fbRises $fbFalls $vdd] $vctrl] 0 325e-9
}
lock_case [file join $folder lock.txt] $delays $vdd $period

# the same with the last error still 30 ps, so the loop never settles
lock_case [file join $folder lock_late.txt] [lreplace $delays end end 30] $vdd $period

# cycles: four reference cycles, fb late by 200 ps, a 4 GHz VCO with one cycle swallowed
# in the second feedback period, and a 1 GHz tap high for 480 ps of each 1000 ps
proc cycles_case {file vc1End vdd period} {
    set refRises [edges 5e-9 $period 4]
    set refFalls [edges 9e-9 $period 4]
    set fbRises [edges 5.2e-9 $period 4]
    set fbFalls [edges 9.2e-9 $period 4]

    set vco {}
    set halfCycle 125e-12
    set time 5.3e-9
    for {set k 0} {$k < 100} {incr k} {
        if {$k == 40} {
            # a swallowed cycle: low for one whole period
            lappend vco [expr {$time - $halfCycle / 2}] -0.4 [expr {$time + 3 * $halfCycle / 2}] -0.4
            set time [expr {$time + 2 * $halfCycle}]
            continue
        }
        lappend vco [expr {$time - $halfCycle / 2}] -0.4 [expr {$time + $halfCycle / 2}] 0.4
        set time [expr {$time + 2 * $halfCycle}]
    }

    set tapRises [edges 5.1e-9 1e-9 26]
    set tapFalls [edges 5.58e-9 1e-9 26]

    # 12 mA for 2 ns after each reference edge, 9 mA otherwise: mean 9.75 mA
    set idd {}
    foreach rise [edges 5e-9 $period 4] {
        lappend idd [expr {$rise - 50e-12}] 9e-3 [expr {$rise + 50e-12}] 12e-3 \
            [expr {$rise + 1.95e-9}] 12e-3 [expr {$rise + 2.05e-9}] 9e-3
    }

    set vc1 [list 0 0.85 13e-9 0.85 21e-9 $vc1End 30e-9 $vc1End]
    write_case $file {ref fb vco vc1 idd clk1g} \
        [list [clock $refRises $refFalls $vdd] [clock $fbRises $fbFalls $vdd] $vco $vc1 $idd \
             [clock $tapRises $tapFalls $vdd]] \
        0 30e-9
}
cycles_case [file join $folder cycles.txt] 0.87 $vdd $period
cycles_case [file join $folder cycles_falling.txt] 0.83 $vdd $period

# garbled copies: a field that is not a number, and a row cut short
proc garble {from to how} {
    set chan [open $from r]
    set lines [split [string trimright [read $chan]] \n]
    close $chan
    set middle [expr {[llength $lines] / 2}]
    set line [lindex $lines $middle]
    if {$how eq "word"} {
        set line [lreplace $line 2 2 1.2x-3]
    } else {
        set line [lrange $line 0 end-1]
    }
    set chan [open $to w]
    puts $chan [join [lreplace $lines $middle $middle $line] \n]
    close $chan
}
garble [file join $folder lock.txt] [file join $folder lock_garbled.txt] word
garble [file join $folder cycles.txt] [file join $folder cycles_garbled.txt] short
