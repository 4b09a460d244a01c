#!/usr/bin/env tclsh
# jitter: integrated jitter estimate of the loop from simulated sensitivities and device noise

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench loop.tcl]
source [file join $here .. scripts measure.tcl]

namespace eval jitter {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fref 125e6
    variable ndiv 32
    variable band_low 1e4
    variable band_high 40e6

    # Impulse run: kicks of kick_q coulomb into tp, each moved by a golden-ratio share of a
    # 4 GHz cycle, so they spread over the cycle even when the oscillator is off 4 GHz.
    variable timing {
        settle 30e-9 kicks 24 first 42e-9 spacing 5e-9 walk 250e-12 kick_q 20e-15 kick_width 20e-12
        pre 3.2e-9 guard 0.15e-9 post_start 1.8e-9 post_end 4.8e-9
        window 10e-9 step_settle 8e-9 vbv_settle 50e-9 vbv_window 15e-9
        dv 0.05 ivbv 30e-6 hold_settle 5e-9 hold_window 10e-9 iint 50e-6 iint_width 4e-9
        det_settle 40e-9 tstep 5e-12
    }
    variable points 12

    # Feedback path at gate level, upstream first: block, then one node or a differential
    # pair. Each edge is the last crossing of its node before the edge it drives.
    variable div_path {
        vco_buf {clk4g_p clk4g_n} cml_div2 {d2p d2n} cml_div2 {d1p d1n}
        cml2cmos xconv.d2 cml2cmos xconv.x cml2cmos c1g
        tspc_div2 xt1.x tspc_div2 q500 tspc_div2 xt2.x tspc_div2 q250 tspc_div2 q250b
        tspc_div2 xt3.x tspc_div2 fbb tspc_div2 fb
        pfd xpfd.xffd.a_27_47# pfd xpfd.xffd.a_193_47# pfd xpfd.xffd.a_1108_47#
        pfd xpfd.xffd.a_1283_21# pfd xpfd.qd pfd xpfd.xod.qb pfd xpfd.xod.c pfd dn
    }

    # nodes held at their values of the moment in the noise runs, so no latch or dynamic
    # node settles to a state it never has at the edge
    variable div_held {
        tp tn xbuf.gp xbuf.gn xdiv4.mp xdiv4.mn xdiv2.mp xdiv2.mn xt1.n1 xt1.n2 xt2.n1 xt2.n2 xt3.n1 xt3.n2
        xpfd.xffd.a_543_47# xpfd.xffd.a_761_289# xpfd.xffd.a_448_47# xpfd.xffd.a_639_47#
        xpfd.rstb xpfd.cutb xpfd.cut up upb dnb
    }
    variable div_timing {enable 6e-9 span 8.8e-9 tstep 2e-12 delay 1e-9}
}

# least-squares line through the points, returns {intercept slope}
proc jitter::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "jitter: a line fit needs two or more equal-length points, got $n and [llength $ys]"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "jitter: a line fit needs two distinct abscissae"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# crossings inside [t0, t1] with their running index in the whole list
proc jitter::indexed {edges t0 t1} {
    set ns {}
    set ts {}
    set i 0
    foreach t $edges {
        if {$t >= $t0 && $t <= $t1} {
            lappend ns $i
            lappend ts $t
        }
        incr i
    }
    return [list $ns $ts]
}

# frequency from the rising crossings inside [t0, t1]
proc jitter::frequency {edges t0 t1} {
    lassign [jitter::indexed $edges $t0 $t1] ns ts
    if {[llength $ts] < 4} {
        error "jitter: [llength $ts] crossings between $t0 and $t1, too few for a frequency"
    }
    lassign [jitter::line_fit $ns $ts] a period
    return [expr {1.0 / $period}]
}

# Phase step of each kick. The crossings before and after the kick are fitted as lines in the
# cycle index, both are read at the kick's own index, and the later crossing gives a positive
# delay. Returns {phase delay} pairs, phase in cycles after a rising crossing of tp - tn.
proc jitter::kick_delays {edges kicks pre guard postStart postEnd} {
    set result {}
    foreach tk $kicks {
        lassign [jitter::indexed $edges [expr {$tk - $pre}] [expr {$tk - $guard}]] n0 t0
        lassign [jitter::indexed $edges [expr {$tk + $postStart}] [expr {$tk + $postEnd}]] n1 t1
        if {[llength $t0] < 4 || [llength $t1] < 4} {
            error "jitter: kick at $tk has [llength $t0] crossings before and [llength $t1] after"
        }
        lassign [jitter::line_fit $n0 $t0] a0 p0
        lassign [jitter::line_fit $n1 $t1] a1 p1
        set index [expr {($tk - $a0) / $p0}]
        set phase [expr {$index - floor($index)}]
        set delay [expr {$a1 + $p1 * $index - $tk}]
        lappend result [list $phase $delay]
    }
    return $result
}

# Periodic function sampled at phases (cycles), returned on the grid 0, 1/m ... (m-1)/m from
# a least-squares Fourier series of up to three harmonics. The kicks land unevenly on the
# cycle when the oscillator is off 4 GHz, and the series bridges the gaps smoothly.
proc jitter::resample {pairs m {harmonics 3}} {
    set n [llength $pairs]
    set harmonics [expr {min($harmonics, ($n - 1) / 4)}]
    if {$harmonics < 1} {
        error "jitter: $n samples are too few to resample a cycle"
    }
    set size [expr {2 * $harmonics + 1}]
    set pi [expr {acos(-1)}]

    # normal equations of the fit
    set a [lrepeat $size [lrepeat $size 0.0]]
    set b [lrepeat $size 0.0]
    foreach pair $pairs {
        lassign $pair phase value
        set basis [list 1.0]
        for {set h 1} {$h <= $harmonics} {incr h} {
            lappend basis [expr {cos(2 * $pi * $h * $phase)}] [expr {sin(2 * $pi * $h * $phase)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $basis $i] * $value}]
            for {set k 0} {$k < $size} {incr k} {
                lset a $i $k [expr {[lindex $a $i $k] + [lindex $basis $i] * [lindex $basis $k]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set c 0} {$c < $size} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $pivot $c])} {
                set pivot $r
            }
        }
        if {abs([lindex $a $pivot $c]) < 1e-12 * $n} {
            error "jitter: the samples leave the Fourier fit undetermined"
        }
        set row [lindex $a $c]; lset a $c [lindex $a $pivot]; lset a $pivot $row
        set value [lindex $b $c]; lset b $c [lindex $b $pivot]; lset b $pivot $value
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
            for {set k $c} {$k < $size} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $factor * [lindex $a $c $k]}]
            }
            lset b $r [expr {[lindex $b $r] - $factor * [lindex $b $c]}]
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $b $r]
        for {set k [expr {$r + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $a $r $k] * [lindex $coefficients $k]}]
        }
        lset coefficients $r [expr {$sum / [lindex $a $r $r]}]
    }

    set result {}
    for {set j 0} {$j < $m} {incr j} {
        set phase [expr {double($j) / $m}]
        set value [lindex $coefficients 0]
        for {set h 1} {$h <= $harmonics} {incr h} {
            set value [expr {$value + [lindex $coefficients [expr {2 * $h - 1}]] * cos(2 * $pi * $h * $phase)
                             + [lindex $coefficients [expr {2 * $h}]] * sin(2 * $pi * $h * $phase)}]
        }
        lappend result $value
    }
    return $result
}

# ascii raw file of one plot: dict of vector name to list of values
proc jitter::read_raw {file} {
    if {![file isfile $file]} {
        error "jitter: no such file: $file"
    }
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> rows]} {
        error "jitter: $file is not an ascii raw file"
    }
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < 0} {
        error "jitter: $file has no variable or value section"
    }
    set names {}
    foreach line [split [string range $text [expr {$start + 11}] $values] \n] {
        if {[llength $line] >= 2} {
            lappend names [lindex $line 1]
        }
    }
    if {[llength $names] != $count} {
        error "jitter: $file lists [llength $names] of $count variables"
    }
    set numbers [string range $text [expr {$values + 8}] end]
    if {[llength $numbers] != $rows * ($count + 1)} {
        error "jitter: $file holds [llength $numbers] numbers, expected [expr {$rows * ($count + 1)}]"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    set i 0
    foreach number $numbers {
        set column [expr {$i % ($count + 1)}]
        if {$column > 0} {
            if {![string is double -strict $number] || [string match -nocase *n* $number]} {
                error "jitter: $file has a non-numeric value \"$number\""
            }
            dict lappend result [lindex $names $column-1] $number
        }
        incr i
    }
    return $result
}

# Device name of a noise vector, or "" for a part of a device or a total. MOSFETs give
# onoise.m.PATH.mMODEL with .id, .1overf ... parts; resistors and bipolars give onoise_r.PATH
# and onoise_q.PATH with _thermal, _1overf, _ib ... parts.
proc jitter::device {vector} {
    if {[regexp {^onoise\.m\.(.+)\.m[^.]+$} $vector -> path]} {
        return $path
    }
    if {[regexp {^onoise_[rq]\.(.+)$} $vector -> path]
        && ![regexp {_(thermal|1overf|ib|ic|rb|rc|re)$} $path]} {
        return $path
    }
    return ""
}

# squared noise summed by group of devices; groups maps an instance prefix to a group, and
# devices that match no prefix go to the group named by other
proc jitter::groups {raw groups other} {
    set result [dict create]
    set n [llength [dict get $raw frequency]]
    foreach {prefix group} $groups {
        dict set result $group [lrepeat $n 0.0]
    }
    dict set result $other [lrepeat $n 0.0]
    dict for {vector values} $raw {
        set path [jitter::device $vector]
        if {$path eq ""} {
            continue
        }
        set target $other
        foreach {prefix group} $groups {
            if {[string match $prefix* $path]} {
                set target $group
                break
            }
        }
        set sum {}
        foreach a [dict get $result $target] v $values {
            lappend sum [expr {$a + $v * $v}]
        }
        dict set result $target $sum
    }
    return $result
}

# log-log value of a sampled spectrum at f
proc jitter::at {freqs values f} {
    set k 0
    set last [expr {[llength $freqs] - 2}]
    while {$k < $last && [lindex $freqs $k+1] < $f} {
        incr k
    }
    set fa [lindex $freqs $k]
    set fb [lindex $freqs $k+1]
    set va [expr {max([lindex $values $k], 1e-300)}]
    set vb [expr {max([lindex $values $k+1], 1e-300)}]
    set x [expr {log($f / $fa) / log($fb / $fa)}]
    return [expr {exp(log($va) + $x * (log($vb) - log($va)))}]
}

# loop::simulate, and then the lines that an analysis leaves when it stopped short
proc jitter::simulate {deck name} {
    set wall [loop::simulate $deck $name]
    set log [file join [loop::env SIGNOFF_DIR] $name.log]
    set f [open $log]
    set text [read $f]
    close $f
    foreach pattern {aborted {without convergence} {has no AC value} {no such} {not found} {cannot}} {
        if {[string match -nocase *$pattern* $text]} {
            error "jitter: ngspice log $log contains \"$pattern\""
        }
    }
    return $wall
}

# options: -kvco HZ_PER_V -icp A -band CODE -vctrl V -reset S -offset S, where offset is the
# static offset in lock, fb late positive, and the one option that may be negative
proc jitter::options {argv} {
    set known {-kvco kvco -icp icp -band band -vctrl vctrl -reset reset -vaac vaac -offset offset}
    set result [dict create kvco "" icp "" band "" vctrl "" reset "" vaac "" offset ""]
    if {[llength $argv] % 2} {
        error "jitter: options come in pairs, got \"$argv\""
    }
    foreach {flag value} $argv {
        if {![dict exists $known $flag]} {
            error "jitter: unknown option $flag (known: [dict keys $known])"
        }
        if {$flag eq "-offset"} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "jitter: -offset needs a number, got \"$value\""
            }
        } elseif {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "jitter: $flag needs a positive number, got \"$value\""
        }
        dict set result [dict get $known $flag] $value
    }
    return $result
}

proc jitter::header {title {cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1}}} {
    return [list "* $title" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        [spice::kit_cells $cells] ""]
}

# kick times of the impulse run
proc jitter::kick_times {} {
    variable timing
    dict with timing {}
    set result {}
    for {set k 0} {$k < $kicks} {incr k} {
        set share [expr {fmod($k * 0.6180339887, 1.0)}]
        lappend result [expr {$first + $k * $spacing + $share * $walk}]
    }
    return $result
}

# window starts of the impulse run, after the kicks
proc jitter::schedule {} {
    variable timing
    dict with timing {}
    set base [expr {[lindex [jitter::kick_times] end] + $spacing + $walk}]
    set low [expr {$base + $window + $step_settle}]
    set high [expr {$low + $step_settle + $window}]
    set back [expr {$high + $step_settle + $window}]
    set hold [expr {$back + $vbv_settle + $vbv_window}]
    set pulse [expr {$hold + $hold_settle + $hold_window}]
    set after [expr {$pulse + $iint_width + $det_settle}]
    return [dict create base $base low $low high $high back $back vbv [expr {$back + $vbv_settle}] \
        hold $hold held [expr {$hold + $hold_settle}] pulse $pulse after $after \
        stop [expr {$after + $hold_window}]]
}

proc jitter::isf_deck {code vctrl vaac} {
    variable root
    variable timing
    dict with timing {}
    set s [jitter::schedule]

    set lines [jitter::header "isf: oscillator kicks at $::env(SIGNOFF_CORNER), band $code"]
    lappend lines ".param code=$code" ".include $root/bench/isf_osc.sp" ""

    # vctrl through the filter: -dv and +dv for the local slope, then back
    set v0 $vctrl
    set edge 100e-12
    set pwl [list 0 $v0]
    foreach {t v} [list [dict get $s low] [expr {$v0 - $dv}] [dict get $s high] [expr {$v0 + $dv}] \
                       [dict get $s back] $v0] {
        lappend pwl [expr {$t - $step_settle}] [lindex $pwl end] [expr {$t - $step_settle + $edge}] $v
    }
    lappend lines "* tuning" "vcp vcp 0 pwl([join $pwl { }])"

    # triangular kicks into tp
    set peak [expr {2.0 * $kick_q / $kick_width}]
    set pwl {0 0}
    foreach t [jitter::kick_times] {
        lappend pwl $t 0 [expr {$t + $kick_width / 2}] $peak [expr {$t + $kick_width}] 0
    }
    lappend lines "* charge kicks" "ikick 0 tp pwl([join $pwl { }])"

    # current step into vbv for its tuning gain
    set t [expr {[dict get $s back] - $step_settle}]
    lappend lines "* vbv step" "ivbv 0 vbv pwl(0 0 $t 0 [expr {$t + $edge}] $ivbv)" ""

    # AAC held, then a charge on vint for the detector gain and the pushing of vint
    set t [dict get $s hold]
    set vdd [loop::env SIGNOFF_VDD]
    lappend lines "* AAC hold and vint charge" \
        "vholdin holdin 0 pwl(0 $vdd $t $vdd [expr {$t + $edge}] 0)" \
        "xi_hold holdin 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2"
    set t [dict get $s pulse]
    lappend lines "iint 0 xaac.vint pwl(0 0 $t 0 [expr {$t + $edge}] $iint [expr {$t + $iint_width}] $iint\
        [expr {$t + $iint_width + $edge}] 0)" ""

    lappend lines ".ic v(xaac.vint)=$vaac v(vtail)=$vaac v(tp)=0.05 v(tn)=-0.05" \
        ".ic v(vctrl)=$v0 v(vcp)=$v0 v(xlpf.zr)=$v0" \
        ".options method=trap klu" \
        ".tran $tstep [expr {[dict get $s stop] + 1e-9}] 0 $tstep" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "save v(tp) v(tn) v(vctrl) v(vbv) v(xaac.vint) v(xaac.vdet)" "run" \
        "let tp = v(tp)" "let tn = v(tn)" "let vctrl = v(vctrl)" "let vbv = v(vbv)" "let vint = v(xaac.vint)" \
        "let vdet = v(xaac.vdet)" "wrdata jitter_isf.txt tp tn vctrl vbv vint vdet" "quit" ".endc" ".end"
    return [join $lines \n]
}

# sensitivities from the impulse run
proc jitter::isf_results {file} {
    variable timing
    variable points
    dict with timing {}
    set s [jitter::schedule]
    set data [measure::read_columns $file {time tp tn vctrl vbv vint vdet}]
    set times [dict get $data time]
    set vd {}
    foreach p [dict get $data tp] n [dict get $data tn] {
        lappend vd [expr {$p - $n}]
    }
    set edges [measure::crossings $times $vd 0.0 rise]

    set r [dict create]
    set base [dict get $s base]
    dict set r f_start [jitter::frequency $edges $settle [expr {$settle + $window}]]
    dict set r f0 [jitter::frequency $edges $base [expr {$base + $window}]]
    foreach name {vctrl vbv vint vdet} {
        dict set r $name [measure::mean $times [dict get $data $name] $base [expr {$base + $window}]]
    }
    set vpk 0.0
    foreach t $times v $vd {
        if {$t >= $base && $t <= $base + $window && abs($v) > $vpk} {
            set vpk [expr {abs($v)}]
        }
    }
    dict set r vpk $vpk

    # local Kvco from the two vctrl steps
    foreach side {low high} {
        set t0 [dict get $s $side]
        set fs($side) [jitter::frequency $edges $t0 [expr {$t0 + $window}]]
        set vs($side) [measure::mean $times [dict get $data vctrl] $t0 [expr {$t0 + $window}]]
    }
    dict set r kvco [expr {($fs(high) - $fs(low)) / ($vs(high) - $vs(low))}]

    # vbv gain from the current step, against the run before the steps; vctrl drifts slowly
    # while C3 and the varactors settle, so its share of the frequency change is taken out
    set t0 [dict get $s vbv]
    set t1 [expr {$t0 + $vbv_window}]
    set fv [jitter::frequency $edges $t0 $t1]
    set vv [measure::mean $times [dict get $data vbv] $t0 $t1]
    set vc [measure::mean $times [dict get $data vctrl] $t0 $t1]
    set df [expr {$fv - [dict get $r f0] - [dict get $r kvco] * ($vc - [dict get $r vctrl])}]
    dict set r dvbv [expr {$vv - [dict get $r vbv]}]
    dict set r kvbv [expr {$df / ($vv - [dict get $r vbv])}]

    # held AAC: vint, vdet and frequency before and after the charge on vint
    foreach {name t0} [list before [dict get $s held] after [dict get $s after]] {
        set t1 [expr {$t0 + $hold_window}]
        set held($name,f) [jitter::frequency $edges $t0 $t1]
        foreach node {vint vdet vctrl vbv} {
            set held($name,$node) [measure::mean $times [dict get $data $node] $t0 $t1]
        }
    }
    set dvint [expr {$held(after,vint) - $held(before,vint)}]
    if {abs($dvint) < 1e-3} {
        error "jitter: the charge on vint moved it by only $dvint V"
    }
    dict set r dvint $dvint
    dict set r cint [expr {$iint * $iint_width / $dvint}]
    dict set r kdet [expr {($held(after,vdet) - $held(before,vdet)) / $dvint}]
    set df [expr {$held(after,f) - $held(before,f) - [dict get $r kvco] * ($held(after,vctrl) - $held(before,vctrl))
                  - [dict get $r kvbv] * ($held(after,vbv) - $held(before,vbv))}]
    dict set r kvint [expr {$df / $dvint}]

    # delay per coulomb over the cycle
    set pairs {}
    foreach pair [jitter::kick_delays $edges [jitter::kick_times] $pre $guard $post_start $post_end] {
        lassign $pair phase delay
        lappend pairs [list $phase [expr {$delay / $kick_q}]]
    }
    dict set r kicks $pairs

    # tank voltages at the noise points, over the first whole cycle after the base window opens
    set period [expr {1.0 / [dict get $r f0]}]
    set start ""
    foreach t $edges {
        if {$t > $base + $period} {
            set start $t
            break
        }
    }
    set bias {}
    for {set j 0} {$j < $points} {incr j} {
        set t [expr {$start + $j * $period / $points}]
        lappend bias [list [measure::value_at $times [dict get $data tp] $t] \
                           [measure::value_at $times [dict get $data tn] $t]]
    }
    dict set r bias $bias
    return $r
}

# noise of the tank currents at each bias point of the cycle, with vint held, and the
# frequency noise of the varactor gates
proc jitter::osc_noise_deck {code vctrl vint bias kvco kvbv} {
    variable root
    set lines [jitter::header "noise_osc: tank noise at $::env(SIGNOFF_CORNER), band $code"]
    lappend lines ".param code=$code ka=0 kb=0" ".include $root/bench/isf_osc.sp" "" \
        "* AAC running, tuning, and the held tank and integrator; vfi drives vint for its transfer" \
        "vholdin holdin 0 {vdd}" "xi_hold holdin 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2" \
        "vcp vcp 0 $vctrl" "vfp tp 0 dc 0" "vfn tn 0 dc 0" "vfi xaac.vint 0 dc $vint ac 1" "" \
        "* tank currents, differential and common, and the frequency from the gates in Hz" \
        "bd nd 0 v = 0.5*i(vfp) - 0.5*i(vfn)" \
        "bc nc 0 v = 0.5*i(vfp) + 0.5*i(vfn)" \
        "bt nt 0 v = kb*(v(xvar.gbp) + v(xvar.gbn)) + ka*(v(xvar.gap) + v(xvar.gan))" ""

    # group a gates sit at ra vbv, so vctrl and vbv give the two gate gains
    lappend lines ".control" "set num_threads=1" "set filetype=ascii" "option sparse" \
        "op" "let ra = v(xvar.vba) / v(vbv)" \
        "let ka = -($kvco + $kvbv) / (2 * (1 - ra))" "let kb = -$kvco / 2 - ka" \
        {echo "gate_ratio $&ra $&ka $&kb"} \
        {alterparam ka = $&ka} {alterparam kb = $&kb} "reset"
    set j 0
    foreach point $bias {
        lassign $point tp tn
        lappend lines "alter vfp dc = $tp" "alter vfn dc = $tn"
        foreach mode {d c} {
            lappend lines "noise v(n$mode) vfi dec 4 1e4 1e10 1" "setplot previous" \
                "write jitter_osc_${mode}_$j.raw"
        }
        lappend lines "ac lin 1 1e4 1e4" \
            "let hd = 0.5 * real(i(vfp)) - 0.5 * real(i(vfn))" \
            "let hc = 0.5 * real(i(vfp)) + 0.5 * real(i(vfn))" \
            "echo \"vint_gain $j \$&hd \$&hc\""
        incr j
    }
    lappend lines "alter vfp dc = 0" "alter vfn dc = 0" \
        "noise v(nt) vfi dec 4 1e4 1e10 1" "setplot previous" "write jitter_tune.raw" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# AAC at its lock point with vint held. Without idet the deck finds the current into vdet that
# puts the detector output at its lock value. With idet it drives that current, so the
# detector, replica and vref paths all stay live and correlated in the integrator's noise.
proc jitter::aac_deck {code vctrl vint vdet {idet ""}} {
    variable root
    set title [expr {$idet eq "" ? "aac_balance" : "noise_aac"}]
    set lines [jitter::header "$title: AAC integrator at $::env(SIGNOFF_CORNER), band $code"]
    lappend lines ".param code=$code" ".include $root/bench/isf_osc.sp" "" \
        "vholdin holdin 0 {vdd}" "xi_hold holdin 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2" \
        "vcp vcp 0 $vctrl" "vfp tp 0 dc 0" "vfn tn 0 dc 0" "vfi xaac.vint 0 dc $vint"
    if {$idet eq ""} {
        lappend lines "vfdet xaac.vdet 0 dc $vdet" "" ".control" "set num_threads=1" "option sparse" \
            "op" "let idet = -i(vfdet)" {echo "aac_idet $&idet"} "quit" ".endc" ".end"
        return [join $lines \n]
    }
    lappend lines "ifdet 0 xaac.vdet dc $idet ac 1" "bi ni 0 v = i(vfi)" "" \
        ".control" "set num_threads=1" "set filetype=ascii" "option sparse" \
        "op" "let iint = i(vfi)" "let vdet = v(xaac.vdet)" {echo "aac_op $&iint $&vdet"} \
        "ac lin 1 1e4 1e4" "let gm = real(i(vfi) / v(xaac.vdet))" {echo "aac_gm $&gm"} \
        "noise v(ni) ifdet dec 4 1e4 1e10 1" "setplot previous" "write jitter_aac.raw" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# detector and pump in lock for two reference periods
proc jitter::pfd_deck {vcp} {
    variable root
    variable fref
    set lines [jitter::header "noise_pfd: reset pulse at $::env(SIGNOFF_CORNER)"]
    lappend lines ".param vcp0=$vcp tref=[expr {1.0 / $fref}]" ".include $root/bench/noise_pfd.sp" "" \
        ".options method=trap klu" ".tran 2p [expr {2e-9 + 2.0 / $fref}] 0 2p" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(up) v(dn)" "run" "let up = v(up)" "let dn = v(dn)" "wrdata jitter_pfd.txt up dn" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# mean width of the pulses that rise after t0, at half the supply
proc jitter::pulse_width {times values level t0} {
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set widths {}
    foreach rise $rises {
        if {$rise < $t0} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "jitter: no whole pulse after $t0"
    }
    return [jitter::mean $widths]
}

# Pump current in each state, and its noise with both switches on, with both off, and with
# UP or DN alone as the static offset leaves it
proc jitter::pump_deck {vcp {alone {}}} {
    variable root
    set lines [jitter::header "noise_cp: pump states at $::env(SIGNOFF_CORNER)"]
    lappend lines ".param vcp0=$vcp up=0 dn=0" ".include $root/bench/noise_cp.sp" "" \
        ".control" "set num_threads=1" "set filetype=ascii" "option sparse"
    foreach {up dn name} {1 0 up 0 1 dn} {
        lappend lines "alterparam up = $up" "alterparam dn = $dn" "reset" "op" \
            "let i$name = i(vfcp)" "echo \"pump_$name \$&i$name\""
    }
    set states {1 1 on 0 0 off}
    switch -- $alone {
        up {lappend states 1 0 alone}
        dn {lappend states 0 1 alone}
    }
    foreach {up dn name} $states {
        lappend lines "alterparam up = $up" "alterparam dn = $dn" "reset" "op" \
            "noise v(nout) vfcp dec 4 1e3 1e9 1" "setplot previous" "write jitter_cp_$name.raw"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# filter noise on vctrl and the pump current to vctrl transimpedance
proc jitter::filter_deck {vcp} {
    variable root
    set lines [jitter::header "noise_lpf: filter at $::env(SIGNOFF_CORNER)"]
    lappend lines ".param vcp0=$vcp" ".include $root/bench/noise_lpf.sp" "" \
        ".control" "set num_threads=1" "set filetype=ascii" "set wr_singlescale" "set wr_vecnames" \
        "option sparse" "option numdgt=10" \
        "noise v(vctrl) iin dec 4 1e3 1e9 1" "setplot previous" "write jitter_lpf.raw" \
        "ac dec 10 1e3 1e9" "let zr = real(v(vctrl))" "let zi = imag(v(vctrl))" \
        "wrdata jitter_z.txt zr zi" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Path nodes as {name nodes} pairs, and every node the noise runs hold
proc jitter::div_nodes {} {
    variable div_path
    variable div_held
    set edges {}
    set held {}
    foreach {block nodes} $div_path {
        lappend edges [join $nodes /] $nodes
        lappend held {*}$nodes
    }
    return [list $edges [concat $held $div_held]]
}

# Each node is read through a probe of its own name, since kit-cell nodes carry a "#" that
# the control language would take for a comment.
proc jitter::probe {node} {
    return p_[string map {. _ # h} $node]
}

# feedback path from a tank of the oscillator's swing and frequency, enable stepped at its time
proc jitter::div_tran_deck {f0 vpk vcp} {
    variable root
    variable div_timing
    dict with div_timing {}
    set held [lindex [jitter::div_nodes] 1]
    set vdd [loop::env SIGNOFF_VDD]
    set lines [jitter::header "noise_div: feedback path edges at $::env(SIGNOFF_CORNER)" \
        {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_2}]
    lappend lines ".param vcp0=$vcp" ".include $root/bench/noise_div.sp" ""

    # The tank is the oscillator's own swing through 20 Ohm into 0.5 pF a side, as in divchain.
    set amp [expr {$vpk / 2.0}]
    lappend lines "* tank" "vsp sp 0 sin(0 $amp $f0)" "vsn sn 0 sin(0 -$amp $f0)" \
        "rsp sp tp 20" "rsn sn tn 20" "ctp tp 0 0.5p" "ctn tn 0 0.5p" "" \
        "* pump_en" "vpenin penin 0 pwl(0 $vdd $enable $vdd [expr {$enable + 100e-12}] 0)" \
        "xi_pen penin 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2" "" "* probes"
    set names {}
    foreach node $held {
        lappend names [jitter::probe $node]
        lappend lines "v[jitter::probe $node] [jitter::probe $node] $node 0"
    }
    lappend lines "" ".options method=trap klu" ".tran $tstep [expr {$enable + $span}] 0 $tstep" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save [join [lmap n $names {format v(%s) $n}] { }]" "run"
    foreach n $names {
        lappend lines "let $n = v($n)"
    }
    lappend lines "wrdata jitter_div.txt [join $names { }]" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Last crossing of level before t1 and after t1 - window, either way, with the slope there
# from the two samples around it. Returns {time slope}.
proc jitter::last_edge {times values level t1 window} {
    set result ""
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t0 >= $t1} {
            break
        }
        if {($v0 - $level) * ($v - $level) < 0 || ($v == $level && $v0 != $level)} {
            set tc [expr {$t0 + ($level - $v0) * ($t - $t0) / double($v - $v0)}]
            if {$tc < $t1 && $tc > $t1 - $window} {
                set result [list $tc [expr {($v - $v0) / double($t - $t0)}]]
            }
        }
        set t0 $t
        set v0 $v
    }
    if {$result eq ""} {
        error "jitter: no crossing of $level in the [expr {$window * 1e12}] ps before $t1"
    }
    return $result
}

# Edges of the path back from the first rise of its last node after t0. waves maps each edge
# name to its samples. Returns one {name time slope swing} a node, upstream first.
proc jitter::trace {times waves names t0 window} {
    set result {}
    set t1 ""
    foreach name [lreverse $names] {
        if {![dict exists $waves $name]} {
            error "jitter: no waveform for $name"
        }
        set values [dict get $waves $name]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set level [expr {0.5 * ($low + $high)}]
        if {$t1 eq ""} {
            set rises {}
            foreach t [measure::crossings $times $values $level rise] {
                if {$t > $t0} {
                    lappend rises $t
                }
            }
            if {[llength $rises] == 0} {
                error "jitter: $name does not rise after $t0"
            }
            set t1 [lindex $rises 0]
            set i [lsearch -sorted -real -bisect $times $t1]
            set slope [expr {([lindex $values $i+1] - [lindex $values $i]) / ([lindex $times $i+1] - [lindex $times $i])}]
            set edge [list $t1 $slope]
        } else {
            set edge [jitter::last_edge $times $values $level $t1 $window]
        }
        lassign $edge t1 slope
        set result [linsert $result 0 [list $name $t1 $slope [expr {$high - $low}]]]
    }
    return $result
}

# Timing noise of one edge in s^2/Hz on grid, for one edge a reference period. A noise
# current into the node moves the crossing by the charge it brings over the edge's own
# current I, gathered from the edge's start to its crossing, tw = swing/2 over the slope.
# Noise well below 1/tw moves the crossing as it is. The rest is white to the sampling and
# folds into the band as 2/fref of its power through the window, taken as white above the
# last frequency.
proc jitter::edge_psd {freqs si tw current fref grid} {
    if {$tw <= 0 || $current == 0 || [llength $freqs] != [llength $si] || [llength $freqs] < 2} {
        error "jitter: an edge needs a window, a current and a spectrum, got $tw s, $current A, [llength $freqs] and [llength $si] points"
    }
    set pi [expr {acos(-1)}]
    set gain [expr {($tw / $current) ** 2}]
    set folded 0.0
    set f0 [expr {$fref / 2.0}]
    set steps 400
    set last [lindex $freqs end]
    set ratio [expr {($last / $f0) ** (1.0 / $steps)}]
    for {set k 0} {$k < $steps} {incr k} {
        set fa [expr {$f0 * $ratio ** $k}]
        set fb [expr {$fa * $ratio}]
        set fm [expr {sqrt($fa * $fb)}]
        set x [expr {$pi * $fm * $tw}]
        set window [expr {(sin($x) / $x) ** 2}]
        set folded [expr {$folded + [jitter::at $freqs $si $fm] * $window * ($fb - $fa)}]
    }
    set tail [expr {[lindex $si end] / (2 * $pi ** 2 * $last * $tw ** 2)}]
    set white [expr {2.0 / $fref * ($folded + $tail)}]
    set result {}
    foreach f $grid {
        lappend result [expr {$gain * ([jitter::at $freqs $si $f] + $white)}]
    }
    return $result
}

# every path node held at its value at each edge in turn, the current into it and its noise
proc jitter::div_noise_deck {vcp values} {
    variable root
    lassign [jitter::div_nodes] paths held
    set lines [jitter::header "noise_div: held edges at $::env(SIGNOFF_CORNER)" \
        {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_2}]
    lappend lines ".param vcp0=$vcp" ".include $root/bench/noise_div.sp" "" \
        "vpenin penin 0 0" "xi_pen penin 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2" "" "* held nodes"
    foreach node $held {
        lappend lines "v[jitter::probe $node] $node 0 dc 0[expr {$node eq "tp" ? " ac 1" : ""}]"
    }
    lappend lines "" "* edge currents, half the difference of a pair"
    set k 0
    foreach {name nodes} $paths {
        if {[llength $nodes] == 2} {
            lassign $nodes p n
            lappend lines "be$k ne$k 0 v = 0.5*i(v[jitter::probe $p]) - 0.5*i(v[jitter::probe $n])"
        } else {
            lappend lines "be$k ne$k 0 v = i(v[jitter::probe $nodes])"
        }
        incr k
    }
    lappend lines "" ".control" "set num_threads=1" "set filetype=ascii" "option sparse"
    set k 0
    foreach {name nodes} $paths row $values {
        foreach node $held value $row {
            lappend lines "alter v[jitter::probe $node] dc = $value"
        }
        lappend lines "op" "let ie = v(ne$k)" "echo \"edge_current $k \$&ie\"" \
            "noise v(ne$k) v[jitter::probe tp] dec 4 1e4 1e11 1" "setplot previous" "write jitter_div_$k.raw"
        incr k
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# "key value ..." lines that a run echoed into its log
proc jitter::log_lines {log key} {
    set f [open $log]
    set text [read $f]
    close $f
    set result {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $key} {
            set values [lrange $fields 1 end]
            foreach value $values {
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "jitter: $log has \"$line\""
                }
            }
            lappend result $values
        }
    }
    if {[llength $result] == 0} {
        error "jitter: $log has no $key line"
    }
    return $result
}

proc jitter::mean {values} {
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

# Output phase noise of the oscillator in rad^2/Hz at each frequency of freqs, from the impulse
# sensitivity and the tank currents at each point of the cycle, sampled at sfreqs. The cycle
# average of g*i takes the baseband noise, its variance the noise near the carrier's harmonics,
# read at f0. A push replaces the common-mode sensitivity at baseband (1/A), and push 0 leaves
# the baseband out.
proc jitter::isf_phase {gd gc sd sc sfreqs freqs f0 {push ""}} {
    set m [llength $gd]
    set result {}
    foreach f $freqs {
        set total 0.0
        foreach g [list $gd $gc] s [list $sd $sc] mode {d c} {
            set low {}
            set high {}
            for {set j 0} {$j < $m} {incr j} {
                set gj [lindex $g $j]
                set amplitude [expr {sqrt([jitter::at $sfreqs [lindex $s $j] $f])}]
                if {$push eq ""} {
                    lappend low [expr {$gj * $amplitude}]
                } elseif {$push == 0} {
                    lappend low 0.0
                } else {
                    lappend low [expr {$mode eq "c" ? $push * $amplitude : $gj * $amplitude}]
                }
                lappend high [expr {$gj * sqrt([jitter::at $sfreqs [lindex $s $j] $f0])}]
            }
            set mh [jitter::mean $high]
            set variance 0.0
            foreach h $high {
                set variance [expr {$variance + ($h - $mh) ** 2 / $m}]
            }
            set total [expr {$total + [jitter::mean $low] ** 2 + $variance}]
        }
        lappend result [expr {$total * ($f0 / $f) ** 2}]
    }
    return $result
}

proc jitter::main {argv} {
    variable root
    variable fref
    variable points
    set dir [loop::env SIGNOFF_DIR]
    set corner [loop::env SIGNOFF_CORNER]
    set opts [jitter::options $argv]
    foreach name {band vctrl vaac} {
        if {[dict get $opts $name] eq ""} {
            error "jitter: give -band, -vctrl and -vaac; the model bench passes its fitted band, lock point and AAC start"
        }
    }
    set code [expr {int([dict get $opts band])}]
    set vctrl [dict get $opts vctrl]
    puts "note: jitter is an estimate from simulated sensitivities and device noise (schematic\
        sensitivities and noise at $corner, integrated 10 kHz-40 MHz through the loop model)"

    # impulse sensitivity, Kvco and the vbv gain in one transient
    set wall [jitter::simulate [jitter::isf_deck $code $vctrl [dict get $opts vaac]] jitter_isf]
    set isf [jitter::isf_results [file join $dir jitter_isf.txt]]
    jitter::estimate $isf $opts $code $vctrl [list isf $wall]
}

# the noise runs and the budget, after the impulse run
proc jitter::estimate {isf opts code vctrl walls} {
    variable root
    variable fref
    variable ndiv
    variable band_low
    variable band_high
    variable points
    set dir [loop::env SIGNOFF_DIR]
    set corner [loop::env SIGNOFF_CORNER]
    array set wall $walls
    set f0 [dict get $isf f0]
    puts "band = $code"
    puts [format "vctrl_v = %.4f" [dict get $isf vctrl]]
    puts [format "f_osc_ghz = %.5f" [expr {$f0 / 1e9}]]
    puts [format "vpk_v = %.4f" [dict get $isf vpk]]
    puts [format "kvco_meas_mhz_v = %.2f" [expr {[dict get $isf kvco] / 1e6}]]
    puts [format "kvbv_mhz_v = %.2f" [expr {[dict get $isf kvbv] / 1e6}]]
    set kvco [expr {[dict get $opts kvco] ne "" ? [dict get $opts kvco] : [dict get $isf kvco]}]
    puts [format "kvco_mhz_v = %.2f" [expr {$kvco / 1e6}]]
    puts "note: Kvco [expr {[dict get $opts kvco] ne "" ? "given as an option" : "measured in the impulse run"}]"

    set gp [jitter::resample [dict get $isf kicks] $points]
    set gd {}
    set gc {}
    for {set j 0} {$j < $points} {incr j} {
        set opposite [lindex $gp [expr {($j + $points / 2) % $points}]]
        lappend gd [expr {[lindex $gp $j] - $opposite}]
        lappend gc [expr {[lindex $gp $j] + $opposite}]
    }
    set rms 0.0
    foreach g $gp {
        set rms [expr {$rms + $g * $g / $points}]
    }
    puts [format "isf_rms_ps_fc = %.4f" [expr {sqrt($rms) * 1e-3}]]
    puts [format "isf_mean_ps_fc = %.4f" [expr {[jitter::mean $gp] * 1e-3}]]

    # tank noise at each point of the cycle, and the gates' frequency noise
    set deck [jitter::osc_noise_deck $code $vctrl [dict get $isf vint] [dict get $isf bias] \
        [dict get $isf kvco] [dict get $isf kvbv]]
    set wall(osc) [jitter::simulate $deck jitter_osc]
    set log [file join $dir jitter_osc.log]
    set vintGain [lsort -integer -index 0 [jitter::log_lines $log vint_gain]]
    set oscGroups {xbias bias xcore core xcoil coil}
    foreach mode {d c} {
        for {set j 0} {$j < $points} {incr j} {
            set raw [jitter::read_raw [file join $dir jitter_osc_${mode}_$j.raw]]
            set freqs [dict get $raw frequency]
            dict for {group values} [jitter::groups $raw $oscGroups vco] {
                lappend s($group,$mode) $values
            }
        }
    }
    set grid {}
    foreach f $freqs {
        if {$f <= 1.0001e8} {lappend grid $f}
    }

    # The core's common-mode current at baseband moves the pair's source node and its
    # capacitance, which a charge kick on the tank does not see. It takes the pushing gain
    # of vint from the held-AAC step instead, per ampere of the common current that vint
    # drives into the tank.
    set hc 0.0
    set kick 0.0
    foreach row $vintGain {
        lassign $row j hdj hcj
        set hc [expr {$hc + $hcj / $points}]
        set kick [expr {$kick + ([lindex $gd $j] * $hdj + [lindex $gc $j] * $hcj) / $points}]
    }
    set push [expr {-[dict get $isf kvint] / ($hc * $f0)}]
    puts [format "kvint_kick_mhz_v = %.2f" [expr {-$f0 * $kick / 1e6}]]
    set core [jitter::isf_phase $gd $gc $s(core,d) $s(core,c) $freqs $grid $f0 $push]
    set other [jitter::isf_phase $gd $gc $s(vco,d) $s(vco,c) $freqs $grid $f0]

    # The coil's loss resistor sits in series with the coil, so at baseband its Norton current
    # only circulates through the coil and moves the tank's DC level by nanovolts. It counts
    # near the carrier's harmonics alone.
    set coil [jitter::isf_phase $gd $gc $s(coil,d) $s(coil,c) $freqs $grid $f0 0]
    set columns(vco_devices) [list vco_phase [lmap a $core b $other c $coil {expr {$a + $b + $c}}]]
    set columns(bias_osc) [list vco_phase [jitter::isf_phase $gd $gc $s(bias,d) $s(bias,c) $freqs $grid $f0]]

    set tune [jitter::read_raw [file join $dir jitter_tune.raw]]
    set tuneGroups [jitter::groups $tune {xbias vbv xvar varactor} varactor]
    set tuneFreqs [dict get $tune frequency]
    foreach {name group} {vco_vbv vbv vco_varactor_bias varactor} {
        set values {}
        foreach f $grid {
            lappend values [jitter::at $tuneFreqs [dict get $tuneGroups $group] $f]
        }
        set columns($name) [list vco_frequency $values]
    }
    puts [format "vbv_nv_100k = %.2f" [expr {sqrt([jitter::at $tuneFreqs [dict get $tuneGroups vbv] 1e5]) / abs([dict get $isf kvbv]) * 1e9}]]

    # AAC noise on vint through its own loop: the integrator's noise current against the
    # loop's transconductance gm K and the integrating capacitance
    set wall(aac) [jitter::simulate [jitter::aac_deck $code $vctrl [dict get $isf vint] [dict get $isf vdet]] jitter_aac_balance]
    set idet [lindex [jitter::log_lines [file join $dir jitter_aac_balance.log] aac_idet] 0 0]
    set deck [jitter::aac_deck $code $vctrl [dict get $isf vint] [dict get $isf vdet] $idet]
    set wall(aac) [expr {$wall(aac) + [jitter::simulate $deck jitter_aac]}]
    set log [file join $dir jitter_aac.log]
    lassign [lindex [jitter::log_lines $log aac_op] 0] iint vdet
    set gm [expr {abs([lindex [jitter::log_lines $log aac_gm] 0 0])}]
    set kdet [expr {abs([dict get $isf kdet])}]
    set cint [expr {abs([dict get $isf cint])}]
    set kvint [dict get $isf kvint]
    puts [format "aac_iint_ua = %.3f" [expr {$iint * 1e6}]]
    puts [format "aac_vdet_v = %.4f" $vdet]
    puts [format "aac_gm_us = %.2f" [expr {$gm * 1e6}]]
    puts [format "aac_kdet = %.4f" $kdet]
    puts [format "aac_cint_pf = %.2f" [expr {$cint * 1e12}]]
    puts [format "aac_loop_mhz = %.3f" [expr {$gm * $kdet / (2 * acos(-1) * $cint) / 1e6}]]
    puts [format "kvint_mhz_v = %.2f" [expr {$kvint / 1e6}]]
    set raw [jitter::read_raw [file join $dir jitter_aac.raw]]
    set aacFreqs [dict get $raw frequency]
    set integrator [jitter::groups $raw {xbias bias} aac]
    foreach {name group} {vco_aac aac bias_tail bias} {
        set values {}
        foreach f $grid {
            set in [jitter::at $aacFreqs [dict get $integrator $group] $f]
            set vint [expr {$in / ((2 * acos(-1) * $f * $cint) ** 2 + ($gm * $kdet) ** 2)}]
            lappend values [expr {$kvint ** 2 * $vint}]
        }
        set columns($name) [list vco_frequency $values]
    }

    # pump states and their on-times in lock: both currents for the reset pulse, and the one
    # that the static offset favours for the offset itself
    set offset [dict get $opts offset]
    set alone [expr {$offset eq "" || $offset == 0 ? "" : ($offset > 0 ? "up" : "dn")}]
    set wall(pump) [jitter::simulate [jitter::pump_deck $vctrl $alone] jitter_cp]
    set log [file join $dir jitter_cp.log]
    set icpUp [lindex [jitter::log_lines $log pump_up] 0 0]
    set icpDn [expr {-[lindex [jitter::log_lines $log pump_dn] 0 0]}]
    puts [format "icp_up_ua = %.2f" [expr {$icpUp * 1e6}]]
    puts [format "icp_dn_ua = %.2f" [expr {$icpDn * 1e6}]]
    set icp [expr {[dict get $opts icp] ne "" ? [dict get $opts icp] : 0.5 * ($icpUp + $icpDn)}]
    puts "note: Icp [expr {[dict get $opts icp] ne "" ? "given as an option (the model bench's static gain: its prompt gain in lock at vctrl with the lag run's later share)" : "from the pump's operating point at vctrl"}]"
    if {[dict get $opts reset] ne ""} {
        set reset [dict get $opts reset]
        puts "note: reset pulse given as an option (the model bench's pump in lock)"
    } else {
        set wall(pfd) [jitter::simulate [jitter::pfd_deck $vctrl] jitter_pfd]
        set data [measure::read_columns [file join $dir jitter_pfd.txt] {time up dn}]
        set half [expr {[loop::env SIGNOFF_VDD] / 2.0}]
        set widths {}
        foreach name {up dn} {
            lappend widths [jitter::pulse_width [dict get $data time] [dict get $data $name] $half 3e-9]
        }
        set reset [jitter::mean $widths]
        puts "note: reset pulse from the detector and pump in lock"
    }
    puts [format "reset_ps = %.1f" [expr {$reset * 1e12}]]
    set duty [expr {$reset * $fref}]
    set states {on off}
    if {$alone eq ""} {
        set single 0.0
        puts "note: no static offset given, so neither current is on alone"
    } else {
        set single [expr {abs($offset) * $fref}]
        lappend states alone
        puts [format "offset_ps = %.1f" [expr {$offset * 1e12}]]
        puts "note: static offset given as an option (the model bench's pump in lock), [string toupper $alone] alone on for it"
    }
    if {$duty + $single >= 1} {
        error "jitter: the on-times of [expr {$reset * 1e12}] and [expr {abs($offset) * 1e12}] ps fill the reference period"
    }
    foreach state $states {
        set raw [jitter::read_raw [file join $dir jitter_cp_$state.raw]]
        set pumpFreqs [dict get $raw frequency]
        set pump($state) [jitter::groups $raw {xbias bias} pump]
    }
    foreach {name group} {pump pump bias_icp bias} {
        set values {}
        foreach f $grid {
            set value [expr {$duty * [jitter::at $pumpFreqs [dict get $pump(on) $group] $f]
                             + (1 - $duty - $single) * [jitter::at $pumpFreqs [dict get $pump(off) $group] $f]}]
            if {$single > 0} {
                set value [expr {$value + $single * [jitter::at $pumpFreqs [dict get $pump(alone) $group] $f]}]
            }
            lappend values $value
        }
        set columns($name) [list pump_current $values]
    }

    # filter noise and transimpedance
    set wall(filter) [jitter::simulate [jitter::filter_deck $vctrl] jitter_lpf]
    set raw [jitter::read_raw [file join $dir jitter_lpf.raw]]
    set filterGroups [jitter::groups $raw {xlpf filter} other]
    set values {}
    foreach f $grid {
        lappend values [jitter::at [dict get $raw frequency] [dict get $filterGroups filter] $f]
    }
    set columns(filter) [list vctrl_voltage $values]
    set z [measure::read_columns [file join $dir jitter_z.txt] {frequency zr zi}]
    set zfile [file join $dir jitter_z_table.txt]
    set f [open $zfile w]
    foreach fz [dict get $z frequency] re [dict get $z zr] im [dict get $z zi] {
        puts $f "$fz $re $im"
    }
    close $f

    # feedback path and PFD edges, referred to the PFD input as time
    variable div_timing
    lassign [jitter::div_nodes] paths held
    set deck [jitter::div_tran_deck $f0 [dict get $isf vpk] $vctrl]
    set wall(div) [jitter::simulate $deck jitter_div_tran]
    set data [measure::read_columns [file join $dir jitter_div.txt] [concat time [lmap n $held {jitter::probe $n}]]]
    set times [dict get $data time]
    set waves [dict create]
    foreach {name nodes} $paths {
        if {[llength $nodes] == 2} {
            dict set waves $name [lmap p [dict get $data [jitter::probe [lindex $nodes 0]]] \
                                       n [dict get $data [jitter::probe [lindex $nodes 1]]] {expr {$p - $n}}]
        } else {
            dict set waves $name [dict get $data [jitter::probe $nodes]]
        }
    }
    set edges [jitter::trace $times $waves [dict keys $waves] [dict get $div_timing enable] [dict get $div_timing delay]]
    set values {}
    foreach edge $edges {
        set t [lindex $edge 1]
        lappend values [lmap n $held {format %.6g [measure::value_at $times [dict get $data [jitter::probe $n]] $t]}]
    }
    set wall(div) [expr {$wall(div) + [jitter::simulate [jitter::div_noise_deck $vctrl $values] jitter_div]}]
    set currents [lsort -integer -index 0 [jitter::log_lines [file join $dir jitter_div.log] edge_current]]
    foreach name {div_feedback div_pfd} {
        set edgeSum($name) [lrepeat [llength $grid] 0.0]
    }
    set k 0
    foreach edge $edges row $currents {
        lassign $edge name t slope swing
        set current [lindex $row 1]
        set tw [expr {0.5 * $swing / abs($slope)}]
        set raw [jitter::read_raw [file join $dir jitter_div_$k.raw]]
        set si [dict get [jitter::groups $raw {xi_ bench xtie bench} path] path]
        set psd [jitter::edge_psd [dict get $raw frequency] $si $tw $current $fref $grid]
        set target [expr {[string match xpfd.* $name] || $name eq "dn" ? "div_pfd" : "div_feedback"}]
        set edgeSum($target) [lmap a $edgeSum($target) b $psd {expr {$a + $b}}]
        puts [format "edge %-24s t_ns = %.4f slope_v_ns = %7.3f tw_ps = %6.1f i_ua = %8.2f sigma_fs = %6.1f" \
            $name [expr {$t * 1e9}] [expr {$slope * 1e-9}] [expr {$tw * 1e12}] [expr {abs($current) * 1e6}] \
            [expr {sqrt([lindex $psd end] * $fref / 2) * 1e15}]]
        incr k
    }

    # The ref side of the PFD is the same flip-flop and driver as the fb side.
    set columns(div_feedback) [list input_time $edgeSum(div_feedback)]
    set columns(div_pfd) [list input_time [lmap v $edgeSum(div_pfd) {expr {2 * $v}}]]

    # sources through the closed loop
    set sources [file join $dir jitter_sources.txt]
    set names [lsort [array names columns]]
    set f [open $sources w]
    puts $f "# noise sources at $corner, band $code, from model/jitter.tcl"
    foreach name $names {
        puts $f "source $name [lindex $columns($name) 0]"
    }
    puts $f "freq $names"
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set row [list [lindex $grid $i]]
        foreach name $names {
            lappend row [lindex $columns($name) 1 $i]
        }
        puts $f $row
    }
    close $f
    set table [file join $dir jitter_table.txt]
    set output [exec python3 [file join $root model budget.py] jitter $sources --kvco $kvco --icp $icp \
        --z $zfile --f0 $f0 --n $ndiv --fref $fref --low $band_low --high $band_high --table $table]
    set parts [dict create]
    foreach line [split $output \n] {
        if {[regexp {^jitter_(\w+)_ps = (\S+)$} $line -> name value]} {
            dict set parts $name $value
        } elseif {![regexp {^jitter_ps = } $line]} {
            puts $line
        }
    }

    # one figure a source of the noise table, then the parts and the total
    set total 0.0
    foreach {figure members} {vco {vco_devices vco_aac vco_vbv vco_varactor_bias} pump {pump}
                              filter {filter} bias {bias_icp bias_osc bias_tail}
                              div {div_feedback div_pfd}} {
        set sum 0.0
        foreach member $members {
            set sum [expr {$sum + [dict get $parts $member] ** 2}]
        }
        set total [expr {$total + $sum}]
        puts [format "jitter_%s_ps = %.4f" $figure [expr {sqrt($sum)}]]
    }
    dict for {name value} $parts {
        puts "jitter_part_${name}_ps = $value"
    }
    puts "note: divider and PFD edge noise from held-node .noise at each edge of the feedback path\
        and the PFD, referred to the PFD input; the reference source outside the IP is not counted"
    puts [format "jitter_ps = %.4f" [expr {sqrt($total)}]]
    foreach name [array names wall] {
        puts [format "wall_%s_s = %.0f" $name $wall($name)]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jitter::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
