# osc_sweep: band sweeps of the loaded oscillator, and the figures taken from them

package require Tcl 8.6

namespace eval osc_sweep {
    namespace export gray_order schedule bit_pwl frequency band_figures vctrl_for curve_value \
        local_slope drift_figures running_frequency aac_start settled_value check_swing \
        aac_prerun aac_state group_starts deck copy_runs simulate copy_file
}

# window of a settled tank swing; the AAC holds 0.79 V at tt and 0.86 V at ss 125 C
set osc_sweep::swing_range {0.6 1.0}

# codes 0 to 2^bits - 1 in reflected Gray order, so every step toggles one bit
proc osc_sweep::gray_order {bits} {
    set codes {}
    for {set i 0} {$i < (1 << $bits)} {incr i} {
        lappend codes [expr {$i ^ ($i >> 1)}]
    }
    return $codes
}

# Times of a code sweep. A step that toggles bit k waits settle(k) before its window opens;
# the first code waits start. Returns {tstop {code t_from t_to} ...}.
proc osc_sweep::schedule {codes start settle window} {
    set rows {}
    set t $start
    set previous ""
    foreach code $codes {
        if {$previous ne ""} {
            set diff [expr {$code ^ $previous}]
            if {$diff == 0 || ($diff & ($diff - 1)) != 0} {
                error "osc_sweep: step $previous to $code does not toggle exactly one bit"
            }
            set bit 0
            while {!(($diff >> $bit) & 1)} {incr bit}
            if {$bit >= [llength $settle]} {
                error "osc_sweep: no settling time for bit $bit"
            }
            set t [expr {$t + [lindex $settle $bit]}]
        }
        lappend rows [list $code $t [expr {$t + $window}]]
        set t [expr {$t + $window}]
        set previous $code
    }
    return [list $t $rows]
}

# PWL points of a bit's inverter input: the code changes at the end of each window, and the
# kit inverter in between gives the bank its real edge
proc osc_sweep::bit_pwl {rows bit vdd edge} {
    set level [expr {(([lindex $rows 0 0] >> $bit) & 1) ? 0.0 : $vdd}]
    set points [list 0 $level]
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        set new [expr {(([lindex $next 0] >> $bit) & 1) ? 0.0 : $vdd}]
        if {$new != $level} {
            set t [lindex $row 2]
            lappend points $t $level [expr {$t + $edge}] $new
            set level $new
        }
    }
    return $points
}

# frequency from the rising zero crossings of a differential waveform inside [t1, t2]
proc osc_sweep::frequency {times values t1 t2} {
    if {[llength $times] != [llength $values]} {
        error "osc_sweep: [llength $times] times against [llength $values] values"
    }
    set first [lsearch -sorted -real -bisect $times $t1]
    if {$first < 0} {set first 0}
    set crossings {}
    set tp [lindex $times $first]
    set vp [lindex $values $first]
    foreach t [lrange $times $first+1 end] v [lrange $values $first+1 end] {
        if {$t > $t2} break
        if {![string is double -strict $v]} {
            error "osc_sweep: sample \"$v\" at $t s is not a number"
        }
        if {$vp < 0 && $v >= 0 && $tp >= $t1} {
            lappend crossings [expr {$tp - $vp * ($t - $tp) / double($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    set n [llength $crossings]
    if {$n < 3} {
        error "osc_sweep: $n rising crossings in [format %.4g $t1]-[format %.4g $t2] s, at least 3 are needed"
    }
    return [expr {($n - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# frequency and peak swing in [t1, t2]; a swing under floor means the oscillator has stopped,
# and its ringing would still give a frequency
proc osc_sweep::running_frequency {times values t1 t2 floor} {
    set f [osc_sweep::frequency $times $values $t1 $t2]
    set i1 [lsearch -sorted -real -bisect $times $t1]
    set i2 [lsearch -sorted -real -bisect $times $t2]
    set peak 0.0
    foreach v [lrange $values [expr {max(0, $i1)}] $i2] {
        set peak [expr {max($peak, abs($v))}]
    }
    if {$peak < $floor} {
        error "osc_sweep: swing [format %.3f $peak] V in [format %.4g $t1]-[format %.4g $t2] s is under $floor V, the oscillator is not running"
    }
    return [list $f $peak]
}

# AAC integrator start, 1.45 V of tail gate drive. The lock runs settle 1.2-1.35 V below vdd,
# and at ss 27 C a start 1.21 V below vdd let the oscillation die before the integrator,
# with its time constant of about 150 ns, could catch it.
proc osc_sweep::aac_start {vdd} {
    return [expr {$vdd - 1.45}]
}

# Settled value of a waveform that approaches it as one exponential, from its means over the
# last nanosecond before tEnd - 2 spacing, tEnd - spacing and tEnd (Aitken's extrapolation).
# Returns {value step}, step being the part still to come after tEnd. A waveform that rings
# or no longer moves gives its last mean; one that runs away fails.
proc osc_sweep::settled_value {times values tEnd spacing} {
    if {!($spacing >= 2e-9)} {
        error "osc_sweep: sample spacing $spacing s is under 2 ns"
    }
    set samples {}
    foreach k {2 1 0} {
        set t [expr {$tEnd - $k * $spacing}]
        lappend samples [measure::mean $times $values [expr {$t - 1e-9}] $t]
    }
    lassign $samples x0 x1 x2
    set d1 [expr {$x1 - $x0}]
    set d2 [expr {$x2 - $x1}]
    if {abs($d1) < 1e-4 && abs($d2) < 1e-4} {
        return [list $x2 0.0]
    }
    if {$d1 == 0 || $d2 / $d1 <= 0} {
        return [list $x2 0.0]
    }
    set r [expr {$d2 / $d1}]
    if {$r >= 0.9} {
        error "osc_sweep: the waveform does not settle, its steps are [format %.4g $d1] then [format %.4g $d2]"
    }
    set step [expr {$d2 * $r / (1.0 - $r)}]
    return [list [expr {$x2 + $step}] $step]
}

# a message for a window whose swing lies outside the settled range, or ""
proc osc_sweep::check_swing {peak where} {
    lassign $osc_sweep::swing_range low high
    if {![string is double -strict $peak]} {
        return "$where: swing \"$peak\" is not a number"
    }
    if {$peak < $low || $peak > $high} {
        return [format "%s: swing %.3f V outside %.2f-%.2f V, the AAC is not settled" $where $peak $low $high]
    }
    return ""
}

# Pre-run of the oscillator copies in opts at a fixed code from the AAC start, long enough
# for the AAC to near its settled state, which it then extrapolates. It runs at a 10 ps step,
# 25 a cycle, which keeps the swing but not the phase, to halve its cost. Returns a dict with wall
# and, by temperature ("" for the header's), the settled state of each copy (aac_state).
#
# Far from its settled state the integrator slews (ff 125 C: vint rose a straight 2 mV/ns over
# the whole 90 ns from the start), and the extrapolation from such a run missed by 0.2 V, so the
# sweep's copies started with the swing at 0.53-0.57 V. A copy whose extrapolated step exceeds
# refine_step is run again from its extrapolated state, up to refine_passes times.
set osc_sweep::refine_step 0.02
set osc_sweep::refine_passes 2

proc osc_sweep::aac_prerun {opts name length} {
    set result [osc_sweep::prerun_retry $opts $name $length]
    set temps [dict get $opts temps]
    if {[llength $temps] == 0} {
        set temps {""}
    }
    for {set pass 1} {$pass <= $osc_sweep::refine_passes} {incr pass} {
        set again 0
        foreach temp $temps {
            set copies {}
            set starts [dict create]
            foreach copy [dict get $opts copies] {
                set state [dict get $result $temp [lindex $copy 0]]
                if {abs([dict get $state step]) > $osc_sweep::refine_step} {
                    lappend copies $copy
                    dict set starts [lindex $copy 0] [dict filter $state key vint vdet]
                }
            }
            if {[llength $copies] == 0} {
                continue
            }
            set again 1
            set one [dict replace $opts copies $copies starts $starts \
                temps [expr {$temp eq "" ? {} : [list $temp]}]]
            set refined [osc_sweep::prerun_retry $one ${name}_r$pass [dict get $result length]]
            dict set result wall [expr {[dict get $result wall] + [dict get $refined wall]}]
            dict set result $temp [dict merge [dict get $result $temp] [dict get $refined $temp]]
        }
        if {!$again} {
            break
        }
    }
    return $result
}

# one pre-run, repeated once at twice its length where a copy's integrator still moves in two
# modes at the end (ss 125 C, -40 C copy at 0.35 V with the three-group varactor)
proc osc_sweep::prerun_retry {opts name length} {
    set wall 0.0
    foreach attempt {1 2} {
        set result [osc_sweep::prerun_once $opts $name $length]
        set wall [expr {$wall + [dict get $result wall]}]
        if {[dict get $result failed] eq ""} {
            dict unset result failed
            dict set result wall $wall
            dict set result length $length
            return $result
        }
        if {$attempt == 2 || ![string match "*does not settle*" [dict get $result failed]]} {
            error [dict get $result failed]
        }
        puts stderr "osc_sweep: $name: [dict get $result failed]; pre-run repeated at [format %.0f [expr {2e9 * $length}]] ns"
        set length [expr {2.0 * $length}]
    }
}

proc osc_sweep::prerun_once {opts name length} {
    set dir [loop::env SIGNOFF_DIR]
    dict set opts tstop $length
    dict set opts step 10p
    set wall [osc_sweep::simulate $opts $name]

    set temps [dict get $opts temps]
    if {[llength $temps] == 0} {
        set temps {""}
    }
    set result [dict create wall $wall failed ""]
    foreach temp $temps {
        set states [dict create]
        foreach copy [dict get $opts copies] {
            set copyName [lindex $copy 0]
            set path [file join $dir [osc_sweep::copy_file $name $copyName $temp]]
            if {[catch {osc_sweep::aac_state $path [list $copyName] $length} state]} {
                dict set result failed $state
                return $result
            }
            set states [dict merge $states $state]
        }
        dict set result $temp $states
    }
    return $result
}

# Settled AAC state of each named copy in a pre-run file: by copy, vint, vdet, step (the vint
# still to come after the run) and swing at the end of the run.
proc osc_sweep::aac_state {path names length} {
    set columns {time}
    foreach name $names {
        lappend columns vd_$name vint_$name vdet_$name
    }
    set data [measure::read_columns $path $columns]
    set times [dict get $data time]

    # the run may end a rounding error short of its stop time
    set tEnd [lindex $times end]
    if {abs($tEnd - $length) > 1e-12} {
        error "osc_sweep: the pre-run ends at $tEnd s, not at $length s"
    }
    set tEarly [expr {$tEnd - 2.0 * $length / 3.0}]

    set result [dict create]
    foreach name $names {
        lassign [osc_sweep::settled_value $times [dict get $data vint_$name] $tEnd \
            [expr {$length / 3.0}]] vint step

        # vdet follows vint in the same slow mode, so it moves in proportion over the step
        set moved {}
        foreach column [list vint_$name vdet_$name] {
            set values [dict get $data $column]
            set early [measure::mean $times $values [expr {$tEarly - 1e-9}] $tEarly]
            set late [measure::mean $times $values [expr {$tEnd - 1e-9}] $tEnd]
            lappend moved [expr {$late - $early}] $late
        }
        lassign $moved dVint vintEnd dVdet vdet
        if {abs($dVint) > 1e-4} {
            set vdet [expr {$vdet + $step * $dVdet / $dVint}]
        }

        lassign [osc_sweep::running_frequency $times [dict get $data vd_$name] \
            [expr {$tEnd - 2e-9}] $tEnd 0.2] f swing
        dict set result $name [dict create vint $vint vdet $vdet step $step swing $swing]
    }
    return $result
}

# Start states of group copies named PREFIX BASE, for groups of size codes from base 0 to 31:
# vint and vdet at the group's middle code on the parabola through the pre-run states of copies
# PREFIX CODE at the three codes.
proc osc_sweep::group_starts {state prefix codes size} {
    if {[llength $codes] != 3} {
        error "osc_sweep: group starts need pre-runs at three codes, got [llength $codes]"
    }
    set starts [dict create]
    for {set base 0} {$base < 32} {incr base $size} {
        set middle [expr {$base + ($size - 1) / 2.0}]
        foreach key {vint vdet} {
            set ys [lmap code $codes {dict get $state $prefix$code $key}]
            dict set starts $prefix$base $key [osc_sweep::parabola $codes $ys $middle]
        }
    }
    return $starts
}

# Tuning figures from f at the low and high vctrl end of every code, code order.
# The overlap of bands k and k+1 is the shared part of their ranges over the window as a
# share of the narrower band; a gap between them counts negative.
proc osc_sweep::band_figures {fLow fHigh} {
    set n [llength $fLow]
    if {$n < 2 || $n != [llength $fHigh]} {
        error "osc_sweep: band figures need two equal lists of two codes or more, got $n and [llength $fHigh]"
    }
    set ranges {}
    foreach a $fLow b $fHigh {
        foreach f [list $a $b] {
            if {![string is double -strict $f] || !($f > 0)} {
                error "osc_sweep: frequency \"$f\" is not a positive number"
            }
        }
        lappend ranges [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }

    set fMin Inf
    set fMax -Inf
    foreach range $ranges {
        set fMin [expr {min($fMin, [lindex $range 0])}]
        set fMax [expr {max($fMax, [lindex $range 1])}]
    }

    set worst Inf
    set worstPair {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lindex $ranges $k] lo1 hi1
        lassign [lindex $ranges $k+1] lo2 hi2
        set narrower [expr {min($hi1 - $lo1, $hi2 - $lo2)}]
        if {$narrower <= 0} {
            error "osc_sweep: code [expr {$hi1 - $lo1 <= 0 ? $k : $k + 1}] does not tune"
        }
        set share [expr {100.0 * (min($hi1, $hi2) - max($lo1, $lo2)) / $narrower}]
        if {$share < $worst} {
            set worst $share
            set worstPair [list $k [expr {$k + 1}]]
        }
    }
    return [dict create f_low $fMin f_high $fMax overlap_min_pct $worst overlap_pair $worstPair]
}

# value at v of the parabola through three points
proc osc_sweep::parabola {xs ys v} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    return [expr {$y0 * ($v - $x1) * ($v - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $y1 * ($v - $x0) * ($v - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $y2 * ($v - $x0) * ($v - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

proc osc_sweep::check_curve {vs fs} {
    set n [llength $vs]
    if {$n < 3 || $n != [llength $fs]} {
        error "osc_sweep: a curve needs three points or more, got $n voltages and [llength $fs] frequencies"
    }
    foreach v $vs f $fs {
        if {![string is double -strict $v] || ![string is double -strict $f] || !($f > 0)} {
            error "osc_sweep: point \"$v $f\" is not a voltage and a positive frequency"
        }
    }
    set rising [expr {[lindex $fs 1] > [lindex $fs 0]}]
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $vs $i] > [lindex $vs $i-1])} {
            error "osc_sweep: voltages must rise, got [lindex $vs $i-1] then [lindex $vs $i]"
        }
        if {([lindex $fs $i] > [lindex $fs $i-1]) != $rising || [lindex $fs $i] == [lindex $fs $i-1]} {
            error "osc_sweep: frequency is not monotonic in vctrl near [lindex $vs $i] V"
        }
    }
}

# The three samples around v: the segment that holds v and its neighbour nearer to v.
proc osc_sweep::three_near {vs v} {
    set n [llength $vs]
    set i [lsearch -sorted -real -bisect $vs $v]
    set i [expr {max(0, min($n - 2, $i))}]
    if {$i == 0} {
        set j 0
    } elseif {$i == $n - 2} {
        set j [expr {$n - 3}]
    } elseif {$v - [lindex $vs $i] < [lindex $vs $i+1] - $v} {
        set j [expr {$i - 1}]
    } else {
        set j $i
    }
    return [list $j [expr {$j + 1}] [expr {$j + 2}]]
}

# vctrl at which the sampled curve f(vctrl) makes target, on a parabola through the three
# nearest samples. Outside the samples the end slope extends the curve by at most reach volts,
# and the answer comes back flagged: {vctrl inside}.
proc osc_sweep::vctrl_for {vs fs target {reach 0.3}} {
    osc_sweep::check_curve $vs $fs
    set n [llength $vs]
    set rising [expr {[lindex $fs 1] > [lindex $fs 0]}]
    set sign [expr {$rising ? 1.0 : -1.0}]

    # below the first or above the last sample
    foreach {end other} [list 0 1 [expr {$n - 1}] [expr {$n - 2}]] {
        set fEnd [lindex $fs $end]
        set beyond [expr {$end == 0 ? ($target - $fEnd) * $sign < 0 : ($target - $fEnd) * $sign > 0}]
        if {$beyond} {
            set slope [expr {([lindex $fs $end] - [lindex $fs $other]) / ([lindex $vs $end] - [lindex $vs $other])}]
            set v [expr {[lindex $vs $end] + ($target - $fEnd) / $slope}]
            if {abs($v - [lindex $vs $end]) > $reach} {
                error "osc_sweep: [format %.6g $target] is more than $reach V outside the sampled curve"
            }
            return [list $v 0]
        }
    }

    # bisection on the parabola inside the bracketing segment
    set i 0
    while {($target - [lindex $fs $i+1]) * $sign > 0} {incr i}
    set a [lindex $vs $i]
    set b [lindex $vs $i+1]
    set idx [osc_sweep::three_near $vs [expr {($a + $b) / 2.0}]]
    set xs {}
    set ys {}
    foreach k $idx {
        lappend xs [lindex $vs $k]
        lappend ys [lindex $fs $k]
    }
    for {set step 0} {$step < 60} {incr step} {
        set m [expr {($a + $b) / 2.0}]
        if {([osc_sweep::parabola $xs $ys $m] - $target) * $sign < 0} {
            set a $m
        } else {
            set b $m
        }
    }
    return [list [expr {($a + $b) / 2.0}] 1]
}

# f at v on the parabola that vctrl_for uses in the segment holding v, so the two invert
proc osc_sweep::curve_value {vs fs v} {
    osc_sweep::check_curve $vs $fs
    set n [llength $vs]
    set i [expr {max(0, min($n - 2, [lsearch -sorted -real -bisect $vs $v]))}]
    set xs {}
    set ys {}
    foreach k [osc_sweep::three_near $vs [expr {([lindex $vs $i] + [lindex $vs $i+1]) / 2.0}]] {
        lappend xs [lindex $vs $k]
        lappend ys [lindex $fs $k]
    }
    return [osc_sweep::parabola $xs $ys $v]
}

# slope df/dvctrl at v from the parabola through the three nearest samples
proc osc_sweep::local_slope {vs fs v} {
    osc_sweep::check_curve $vs $fs
    lassign [osc_sweep::three_near $vs $v] i j k
    lassign [list [lindex $vs $i] [lindex $vs $j] [lindex $vs $k]] x0 x1 x2
    lassign [list [lindex $fs $i] [lindex $fs $j] [lindex $fs $k]] y0 y1 y2
    return [expr {$y0 * (2 * $v - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $y1 * (2 * $v - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $y2 * (2 * $v - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# Drift figures of one band from its curves f(vctrl) at each temperature (dict temp -> fs).
# The lock point at each temperature is where the band makes target. Each start holds the
# frequency that the band makes at one accepted edge at the choosing temperature, as a band
# whose lock point sat at that edge would, and reads the vctrl for it off every curve.
# Returns a dict: lock and kvco (by temperature), vmin and vmax over both starts, starts.
proc osc_sweep::drift_figures {vs curves tChoose edges target} {
    if {![dict exists $curves $tChoose]} {
        error "osc_sweep: no curve at the choosing temperature $tChoose"
    }
    set lock [dict create]
    set kvco [dict create]
    dict for {temp fs} $curves {
        set v [lindex [osc_sweep::vctrl_for $vs $fs $target] 0]
        dict set lock $temp $v
        dict set kvco $temp [osc_sweep::local_slope $vs $fs $v]
    }

    set vMin Inf
    set vMax -Inf
    set starts {}
    foreach edge $edges {
        set held [osc_sweep::curve_value $vs [dict get $curves $tChoose] $edge]
        dict for {temp fs} $curves {
            set v [lindex [osc_sweep::vctrl_for $vs $fs $held] 0]
            set vMin [expr {min($vMin, $v)}]
            set vMax [expr {max($vMax, $v)}]
            lappend starts [list $edge $temp $v]
        }
    }
    return [dict create lock $lock kvco $kvco vmin $vMin vmax $vMax starts $starts]
}

# Deck of loaded oscillators, each with its own bias block. opts: title; copies, each
# {name vctrl base} with vctrl a voltage or "preset" and base the copy's fixed upper code bits;
# rows (from schedule, the swept lower bits, shared by every copy) or code; tstop; temps (empty
# for the header's); file (wrdata base name); vint0 (AAC start); optionally step (5p if not
# given) and starts, by copy name a dict of the settled vint and vdet from a pre-run, which
# replace vint0.
proc osc_sweep::deck {opts} {
    set vdd $::env(SIGNOFF_VDD)
    set tstop [dict get $opts tstop]
    set lines [list "* [dict get $opts title]" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__conb_1}] ""]

    lappend lines "* supplies: oscillators, their loads, bias and drivers" \
        "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_ctl vdd_ctl 0 $vdd" ""

    # swept bits, inverted by the kit inverters of each copy
    set swept 0
    if {[dict exists $opts rows]} {
        foreach row [dict get $opts rows] {
            set swept [expr {$swept | [lindex $row 0]}]
        }
        lappend lines "* swept band code bits"
        for {set bit 0} {$swept >> $bit} {incr bit} {
            set text {}
            foreach {t v} [osc_sweep::bit_pwl [dict get $opts rows] $bit $vdd 100e-12] {
                lappend text [format "%.6g %.4g" $t $v]
            }
            lappend lines "vb$bit b${bit}_in 0 pwl([join $text { }])"
        }
        lappend lines ""
    }

    set saves {}
    set ics {}
    foreach copy [dict get $opts copies] {
        lassign $copy name vctrl base
        if {$base eq ""} {set base 0}
        if {[dict exists $opts code]} {
            set base [expr {$base | [dict get $opts code]}]
        }
        if {$base & $swept} {
            error "osc_sweep: copy $name fixes bits that the sweep drives"
        }
        set s _$name
        lappend lines "* oscillator $name, vctrl $vctrl, fixed code bits $base" \
            "xtie$s 0 0 vdd_ctl vdd_ctl hi$s lo$s sky130_fd_sc_hd__conb_1" \
            "xbias$s vdd_ctl 0 hi$s iref$s vref$s vbn$s vcm$s vbv$s vmid$s vwin_hi$s vwin_lo$s bias" \
            [spice::bias_nodeset xbias$s] \
            "xpump_diode$s iref$s iref$s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16"
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($swept >> $bit) & 1} {
                set in b${bit}_in
            } else {
                set in [expr {($base >> $bit) & 1 ? "lo$s" : "hi$s"}]
            }
            lappend lines "xi_b$bit$s $in 0 0 vdd_ctl vdd_ctl b$bit$s sky130_fd_sc_hd__inv_1"
        }
        if {$vctrl eq "preset"} {
            # vctrl held at the bias block's vmid by the preset gate, with the loop filter on it
            lappend lines "xpre$s vdd_ctl 0 vctrl$s vmid$s hi$s preset" "xlpf$s vcp$s vctrl$s 0 lpf" \
                "cw_vctrl$s vctrl$s 0 15f"
        } else {
            lappend lines "vctl$s vctrl$s 0 $vctrl"
        }
        lappend lines "xcoil$s tp$s tn$s 0 coil" \
            "xcore$s vdd_osc tp$s tn$s vtail$s hi$s vco_core" \
            "xvar$s tp$s tn$s vctrl$s vbv$s varactor" \
            "xbank$s tp$s tn$s b0$s b1$s b2$s b3$s b4$s vdd_osc 0 bank" \
            "xaac$s vdd_osc 0 tp$s tn$s vref$s hi$s lo$s vtail$s aac" \
            "xbuf$s vdd_load 0 tp$s tn$s vbn$s vcm$s clkp$s clkn$s vco_buf" \
            "xdiv$s vdd_load 0 clkn$s clkp$s vbn$s lo$s d2p$s d2n$s cml_div2" \
            "* wire loads as in the top, clk4g pads, and the second divider's input" \
            "cw_tp$s tp$s 0 4f" "cw_tn$s tn$s 0 4f" \
            "c_clkp$s clkp$s 0 50f" "c_clkn$s clkn$s 0 50f" \
            "c_d2p$s d2p$s 0 25f" "c_d2n$s d2n$s 0 25f" ""
        lappend saves v(tp$s) v(tn$s) v(xaac$s.vint) v(xaac$s.vdet) v(vctrl$s)
        if {[dict exists $opts starts $name]} {
            set vint [dict get $opts starts $name vint]
            lappend ics "v(xaac$s.vint)=$vint v(vtail$s)=$vint v(xaac$s.vdet)=[dict get $opts starts $name vdet]"
        } else {
            lappend ics "v(xaac$s.vint)=[dict get $opts vint0] v(vtail$s)=[dict get $opts vint0]"
        }
        lappend ics "v(tp$s)=0.01 v(tn$s)=-0.01"
    }

    # The AAC starts from a mid-range state or a pre-run's settled one, not from reset: from
    # reset the tail runs at its largest current and the integrator needs over 400 ns to pull
    # the swing back. The detector starts at its settled level too, so the few nanoseconds in
    # which the tank builds up do not kick vint.
    lappend lines "* start: small tank imbalance and the AAC state"
    foreach ic $ics {
        lappend lines ".ic $ic"
    }
    # KLU and Sparse 1.3 gave the same waveforms to 0.1 mV
    lappend lines "" ".options method=trap klu" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "option numdgt=10" "save [join $saves { }]"

    set temps [dict get $opts temps]
    if {[llength $temps] == 0} {
        set temps {""}
    }
    foreach temp $temps {
        if {$temp ne ""} {
            lappend lines "option temp=$temp"
        }
        set step [expr {[dict exists $opts step] ? [dict get $opts step] : "5p"}]
        lappend lines "tran $step $tstop 0 $step"
        set columns {}
        foreach copy [dict get $opts copies] {
            set name [lindex $copy 0]
            lappend lines "let vd_$name = v(tp_$name) - v(tn_$name)" "let vint_$name = v(xaac_$name.vint)" \
                "let vdet_$name = v(xaac_$name.vdet)" "let vctrl_$name = v(vctrl_$name)"
            lappend columns vd_$name vint_$name vdet_$name vctrl_$name
        }
        set file [dict get $opts file]
        if {$temp ne ""} {
            append file _$temp
        }
        lappend lines "wrdata $file.txt [join $columns { }]"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# One run for each copy in opts, named NAME_COPY, with its own file of the same name.
# Returns a list of {run opts}.
proc osc_sweep::copy_runs {opts name} {
    set copies [dict get $opts copies]
    if {[llength $copies] == 0} {
        error "osc_sweep: no oscillator copies to run"
    }
    set runs {}
    set seen {}
    foreach copy $copies {
        set copyName [lindex $copy 0]
        if {$copyName in $seen} {
            error "osc_sweep: copy $copyName comes twice"
        }
        lappend seen $copyName
        set one [dict replace $opts copies [list $copy] file ${name}_$copyName]
        if {[dict exists $opts starts]} {
            dict set one starts [dict filter [dict get $opts starts] key $copyName]
        }
        lappend runs [list ${name}_$copyName $one]
    }
    return $runs
}

# Each copy runs in a deck of its own, one after the other, because ngspice's subcircuit
# expansion grows with the square of the deck. Sixteen copies spent 82 s of a 108 s run in it
# (0.6 s for one copy), and their 3 ns transient took 2.6 times as long per copy as one alone.
# Returns the wall time of all runs.
proc osc_sweep::simulate {opts name} {
    set wall 0.0
    foreach run [osc_sweep::copy_runs $opts $name] {
        lassign $run runName one
        set wall [expr {$wall + [loop::simulate [osc_sweep::deck $one] $runName]}]
    }
    return $wall
}

# file that a copy's run writes, at one temperature ("" for the header's)
proc osc_sweep::copy_file {name copy temp} {
    set file ${name}_$copy
    if {$temp ne ""} {
        append file _$temp
    }
    return $file.txt
}
