#!/usr/bin/env tclsh
# vco: settled tank swing, tail margin and frequency over every code at both ends of the vctrl window

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts osc_sweep.tcl]
source [file join $here .. scripts osc_swing.tcl]

namespace eval vco {
    variable step 5e-12
    variable spent [dict create advance 0.0 reading 0.0]
}

# wall time of a script in the caller, added to spent under key
proc vco::timed {key script} {
    variable spent
    set started [clock microseconds]
    try {
        uplevel 1 $script
    } finally {
        dict set spent $key [expr {[dict get $spent $key] + ([clock microseconds] - $started) / 1e6}]
    }
}

# Oscillator, load and bias block for a session. vint is held by vpre throughout, and the
# bench moves vpre, the code and vctrl between stops.
proc vco::deck {title} {
    set vdd [loop::env SIGNOFF_VDD]
    set dev "sky130_fd_pr__nfet_01v8"

    set lines [list "* $title" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1}] ""]

    lappend lines "* supplies: oscillator, its load, bias block and the bench drivers apart" \
        "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_bias vdd_bias 0 $vdd" \
        "vbench vbench 0 $vdd" "xtie 0 0 vbench vbench tie_hi tie_lo sky130_fd_sc_hd__conb_1" ""

    lappend lines "* bias block, iref into the pump's reference diode" \
        "xbias vdd_bias 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xm_iref iref iref 0 0 $dev w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16" \
        "cw_iref iref 0 20f" ""

    lappend lines "* tuning voltage onto vcp, a pwl so that a new level comes in a ramp" \
        "vctl vcp 0 pwl(0 0.35 1 0.35)" ""
    lappend lines "* band code through kit inverters, code 0 to start"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vb$bit b${bit}_in 0 dc $vdd" \
            "xi_b$bit b${bit}_in 0 0 vbench vbench b$bit sky130_fd_sc_hd__inv_2"
    }
    lappend lines ""

    # en rises at 2 ns
    lappend lines "* enable, hold low" \
        "ven en_in 0 pwl(0 $vdd 2n $vdd 2.1n 0)" \
        "xi_en en_in 0 0 vbench vbench en sky130_fd_sc_hd__inv_2" \
        "xi_hold hi 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2" \
        "xi_rst hi 0 0 vbench vbench rst sky130_fd_sc_hd__inv_2" ""

    # A step of vpre onto the 10 pF would ring under trap after a resume, since no breakpoint
    # marks it, so vint is reached through 100 Ohm.
    lappend lines "* integrator level held by the bench; its current is the integrator's output" \
        "vpre preset 0 dc 0.4" "rpre preset xaac.vint 100" ""

    lappend lines "* tank and oscillator" \
        "xcoil tp tn 0 coil" \
        "xcore vdd_osc tp tn vtail en vco_core" \
        "xvar tp tn vctrl vbv varactor" \
        "xbank tp tn b0 b1 b2 b3 b4 vdd_osc 0 bank" \
        "xaac vdd_osc 0 tp tn vref en hold vtail aac" \
        "cw_tp tp 0 4f" "cw_tn tn 0 4f" "cw_vtail vtail 0 5f" "cw_vctrl vctrl 0 15f" ""

    lappend lines "* load: buffer, first divider, clk4g pads" \
        "xbuf vdd_load 0 tp tn vbn vcm clkp clkn vco_buf" \
        "c_clkp clkp 0 50f" "c_clkn clkn 0 50f" \
        "xdiv vdd_load 0 clkp clkn vbn rst d2p d2n cml_div2" \
        "cw_d2p d2p 0 5f" "cw_d2n d2n 0 5f" "c_d2p d2p 0 20f" "c_d2n d2n 0 20f" ""

    lappend lines "* start-up kick, 100 uA for 0.3 ns" \
        "ikick 0 tp pwl(0 0 2.2n 0 2.25n 100u 2.5n 100u 2.55n 0)" ""

    # The bias block's en and the hold and rst inverters take hi from a kit inverter, not from
    # the tie cell. The tie's 5 Ohm poly resistor with only gates on it is far stiffer than the
    # 5 ps step, and trap let it swing from -4.7 to 7.3 V at every step, which pulled vref down
    # and stalled ngspice (tt -40 C, mismatch sample 3, schematic). The tie cell stays, because
    # mismatch is drawn in netlist order and the driver comes last so that no sample changes.
    lappend lines "* enable level" "vhi_in hi_in 0 0" \
        "xi_hi hi_in 0 0 vbench vbench hi sky130_fd_sc_hd__inv_2" ""

    # The varactors' common node swings at twice the tank frequency, by as much as what holds
    # vctrl lets it, and that moves the peaks the detector sees. So vctrl comes through the
    # loop filter, with the preset gate off, as in the top. These come last for the same reason
    # as the driver above.
    lappend lines "* loop filter and preset gate on vctrl" \
        "xlpf vcp vctrl 0 lpf" \
        "vpreset_en preset_en 0 0" \
        "xpre vdd_bias 0 vctrl vmid preset_en preset" ""

    # KLU gave the waveforms of Sparse 1.3 to 0.1 mV, and ran this bench 4-12 % faster
    lappend lines ".options method=trap klu" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        ".endc" ".end"
    return [join $lines \n]
}

# runs the transient on to time t
proc vco::advance {sessionVar t} {
    upvar 1 $sessionVar session
    variable step
    set tail "@m.xcore.xm_tail.msky130_fd_pr__pfet_01v8"
    vco::timed advance {
        loop::session_advance session $t \
            "v(tp) v(tn) v(xcore.vs) v(xaac.vint) v(xaac.vdet) v(xaac.vrep) vpre#branch $tail\[vdsat\]" \
            "$step 100u 0 $step"
    }
}

# Mean held current, vint and amplitude over the window up to now. The amplitude is the rms
# one times sqrt 2, since the sampled extremes of a 4 ns window at 20 ps steps scattered by
# several mV and once gave a tenth of the true swing's slope against vint.
proc vco::reading {session window} {
    set t1 [dict get $session time]
    set t0 [expr {$t1 - $window}]
    vco::timed reading {
        loop::session_do $session "meas tran held_i avg i(vpre) from=$t0 to=$t1"
        loop::session_do $session "meas tran held_v avg v(xaac.vint) from=$t0 to=$t1"
        loop::session_do $session "let vd = v(tp) - v(tn)"
        loop::session_do $session "meas tran vd_rms rms vd from=$t0 to=$t1"
        # vpre's branch current is positive where the integrator drives vint up
        set current [loop::session_value $session held_i]
        set amplitude [expr {sqrt(2.0) * [loop::session_value $session vd_rms]}]
        set vint [loop::session_value $session held_v]
    }
    return [dict create vint $vint current $current amplitude $amplitude start $t0 end $t1]
}

# Holds vint at level for the given time and then a window at a time until the held current
# settles (osc_swing::plan), and returns the last window's reading with the time held. A
# current over far ends the trial as well, since another trial will follow it anyway.
proc vco::trial {sessionVar level hold plan far} {
    upvar 1 $sessionVar session
    set window [dict get $plan window]
    loop::session_do $session "alter vpre dc = $level"
    set start [dict get $session time]
    vco::advance session [expr {$start + $hold}]
    set reading [vco::reading $session $window]
    while {1} {
        vco::advance session [expr {[dict get $session time] + $window}]
        set next [vco::reading $session $window]
        set drift [expr {[dict get $next current] - [dict get $reading current]}]
        set reading $next
        if {abs($drift) <= [dict get $plan settle] || abs([dict get $reading current]) > $far
                || [dict get $session time] - $start >= [dict get $plan hold_max]} {
            break
        }
    }
    return [dict merge $reading [dict create held [expr {[dict get $session time] - $start}] drift $drift]]
}

proc vco::set_point {sessionVar code vctrl lastVctrl ramp} {
    upvar 1 $sessionVar session
    set vdd [loop::env SIGNOFF_VDD]
    foreach i {0 1 2 3 4} {
        loop::session_do $session "alter vb$i dc = [expr {($code >> $i) & 1 ? 0 : $vdd}]"
    }
    if {$vctrl != $lastVctrl} {
        set t [dict get $session time]
        loop::session_do $session "alter @vctl\[pwl\] = \[ 0 $lastVctrl $t $lastVctrl [expr {$t + $ramp}] $vctrl \]"
    }
}

# trial level moved by the step from the last trial's vint to the estimate in next
proc vco::retarget {level next tries} {
    return [expr {[dict get $next vint] - [dict get [lindex $tries end] vint] + $level}]
}

# a point with two trials and a measured gain joins the slope history and its fallback
proc vco::learn {historyVar fallbackVar next tries} {
    upvar $historyVar history $fallbackVar fallback
    if {[llength $tries] >= 2 && [dict get $next measured] ni {"" 0 0.0}} {
        lappend history [dict create slope [dict get $next slope] gain [dict get $next measured]]
        set fallback [osc_swing::fallback $history]
    }
}

# Every point holds vint at trial levels until the estimate of the settled level moves the
# swing by no more than accept. The first trial is at the level predicted from the points
# before (osc_swing::predict_vint). A second one follows unless the first moves the swing
# by no more than accept_single on the slopes of the points before (osc_swing::fallback).
proc vco::run {plan title} {
    set session [loop::session_open [vco::deck $title] vco]
    dict set session started false
    set level [dict get $plan vint_start]
    set fallback [dict create]
    set history {}
    set settled {}
    set lastVctrl 0.35
    set results {}
    try {
        foreach point [dict get $plan points] {
            set started [clock milliseconds]
            set code [dict get $point code]
            set vctrl [dict get $point vctrl]
            vco::set_point session $code $vctrl $lastVctrl [dict get $plan ramp]
            set lastVctrl $vctrl
            if {[llength $settled] > 0} {
                set level [expr {$level + [osc_swing::predict_vint $settled $code $vctrl] - [dict get [lindex $settled end] vint]}]
            }
            set hold [dict get $point first]
            set tries {}
            while {1} {
                # the held current that moves the swing by far_shift on the slopes so far
                set far Inf
                if {[dict exists $fallback ratio]} {
                    set far [expr {abs([dict get $plan far_shift] * [dict get $fallback ratio])}]
                }
                lappend tries [vco::trial session $level $hold $plan $far]
                set previous $level
                if {[llength $tries] == 1 && [dict size $fallback] == 0} {
                    set next [osc_swing::next_vint $tries [dict create slope [dict get $plan slope_start] gain 0.0]]
                    set level [vco::retarget $level $next $tries]
                    set hold [dict get $plan retry_long]
                    continue
                }
                set next [osc_swing::next_vint $tries $fallback]
                set shift [expr {abs([dict get $next shift])}]
                if {($shift <= [dict get $plan accept] && [llength $tries] >= 2)
                        || ($shift <= [dict get $plan accept_single] && [llength $tries] == 1)
                        || [llength $tries] >= [dict get $plan tries]} {
                    break
                }
                set level [vco::retarget $level $next $tries]
                # A large step moves the swing by a large part of itself, and the detector
                # follows a fall only with its 10 ns pole, so such a trial holds longer.
                set hold [dict get $plan retry]
                if {abs($level - $previous) > 0.01} {
                    set hold [dict get $plan retry_long]
                }
            }
            vco::learn history fallback $next $tries
            set level [vco::retarget $level $next $tries]
            lappend settled [dict create code $code vctrl $vctrl vint [dict get $next vint]]
            lappend results [dict merge $point [dict create tries $tries \
                seconds [expr {([clock milliseconds] - $started) / 1000.0}]]]
        }
        set file [file join [loop::env SIGNOFF_DIR] vco.txt]
        set tail "@m.xcore.xm_tail.msky130_fd_pr__pfet_01v8"
        # the solver's statistics go to the session log
        foreach command [list "rusage all" "let vd = v(tp) - v(tn)" "let vsd = [loop::env SIGNOFF_VDD] - v(xcore.vs)" \
                "let vdsat = abs($tail\[vdsat\])" "let verr = v(xaac.vdet) - v(xaac.vrep)" \
                "let current = vpre#branch" "wrdata $file vd vsd vdsat verr current"] {
            loop::session_do $session $command
        }
    } finally {
        loop::session_close $session
    }
    return $results
}

# Samples of every column from the last at or before t0 to the first after t1, which is all
# that a reading over [t0, t1] looks at. The whole run has a million rows or more, and each
# point's readings scanned them all.
proc vco::window {data t0 t1} {
    set times [dict get $data time]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $t0])}]
    set last [expr {[lsearch -sorted -real -bisect $times $t1] + 1}]
    return [dict map {name values} $data {lrange $values $first $last}]
}

proc vco::by_point {a b} {
    foreach key {vctrl code} {
        if {[dict get $a $key] != [dict get $b $key]} {
            return [expr {[dict get $a $key] < [dict get $b $key] ? -1 : 1}]
        }
    }
    return 0
}

proc vco::main {} {
    set dir [loop::env SIGNOFF_DIR]
    set corner [loop::env SIGNOFF_CORNER]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set mode [expr {$seed eq "" ? "sweep" : "sample"}]

    # Steps of 5 ps, 50 a cycle. At 20 ps and at 10 ps the detector misreads the peaks, and
    # the settled swing moved by up to 30 mV against a 5 ps or 2.5 ps run at the same vint.
    set plan [osc_swing::plan $mode]
    set started [clock milliseconds]
    set points [vco::run $plan "vco: tank swing and frequency over the codes at $corner ($mode)"]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set readStarted [expr {[clock milliseconds] / 1000.0}]

    # every trial's reading, to read the run again without simulating it
    set out [open [file join $dir vco_points.txt] w]
    foreach point $points {
        puts $out [list $point]
    }
    close $out

    set data [measure::read_columns [file join $dir vco.txt] {time vd vsd vdsat verr current}]
    set simulated [lindex [dict get $data time] end]

    # The swing still to come from each point's last trial is found as during the run
    # (osc_swing::next_vint, on the rms amplitudes), and added to the last trial's parabolic
    # amplitude.
    set results {}
    set largest 0.0
    set fallback [dict create]
    set history {}
    set most 0
    foreach point $points {
        set tries [dict get $point tries]
        if {[llength $tries] > $most} {
            set most [llength $tries]
        }
        set next [osc_swing::next_vint $tries $fallback]
        vco::learn history fallback $next $tries
        set last [lindex $tries end]
        set t0 [dict get $last start]
        set t1 [dict get $last end]
        set shift [dict get $next shift]
        if {abs($shift) > abs($largest)} {
            set largest $shift
        }
        set window [vco::window $data $t0 $t1]
        set times [dict get $window time]
        set amplitude [osc_swing::amplitude $times [dict get $window vd] $t0 $t1]
        set f [osc_swing::settled_frequency $times [dict get $window vd] $tries]
        set held [lmap try $tries {format %.0f [expr {1e9 * [dict get $try held]}]}]
        set r [dict create code [dict get $point code] vctrl [dict get $point vctrl] \
            amplitude $amplitude vpk [expr {$amplitude + $shift}] \
            f $f vint [dict get $next vint] tries [llength $tries] held $held seconds [dict get $point seconds] \
            error [measure::mean $times [dict get $window verr] $t0 $t1] \
            margin [osc_swing::least_margin $times [dict get $window vsd] [dict get $window vdsat] $t0 $t1]]
        lappend results $r
        puts stderr [format "code %2d vctrl %.2f f %.5f GHz swing %.4f settled %.4f vint %.4f tries %d error %+.5f margin %.4f held %s ns wall %.1f s" \
            [dict get $r code] [dict get $r vctrl] [expr {$f / 1e9}] [dict get $r amplitude] [dict get $r vpk] \
            [dict get $r vint] [dict get $r tries] [dict get $r error] [dict get $r margin] \
            [join $held +] [dict get $r seconds]]
    }
    lassign [osc_swing::worst $results vpk] low high
    lassign [osc_swing::worst $results margin] tight
    puts [format "vpk_min_v = %.4f" [dict get $low vpk]]
    puts [format "vpk_max_v = %.4f" [dict get $high vpk]]
    puts [format "vpk_min_code = %d" [dict get $low code]]
    puts [format "vpk_min_vctrl_v = %.2f" [dict get $low vctrl]]
    puts [format "vpk_max_code = %d" [dict get $high code]]
    puts [format "vpk_max_vctrl_v = %.2f" [dict get $high vctrl]]
    puts [format "tail_margin_min_v = %.4f" [dict get $tight margin]]
    puts [format "tail_margin_code = %d" [dict get $tight code]]
    puts [format "tail_margin_vctrl_v = %.2f" [dict get $tight vctrl]]

    # A sample run visits only the sample points, which give no band overlap.
    if {$mode eq "sweep"} {
        set tuning [osc_swing::tuning $results]
        puts [format "f_low_ghz = %.4f" [expr {[dict get $tuning f_low] / 1e9}]]
        puts [format "f_high_ghz = %.4f" [expr {[dict get $tuning f_high] / 1e9}]]
        puts [format "overlap_min_pct = %.1f" [dict get $tuning overlap_min_pct]]
        puts "overlap_min_code = [lindex [dict get $tuning overlap_pair] 0]"
    }
    puts [format "settle_shift_mv = %.1f" [expr {1e3 * $largest}]]
    puts [format "trials_max = %d" $most]
    puts [format "wall_s = %.0f" $wall]
    puts [format "sim_ns = %.0f" [expr {1e9 * $simulated}]]
    puts [format "advance_s = %.0f" [dict get $vco::spent advance]]
    puts [format "reading_s = %.1f" [dict get $vco::spent reading]]
    puts [format "readback_s = %.1f" [expr {[clock milliseconds] / 1000.0 - $readStarted}]]

    # the table behind the figures
    set out [open [file join $dir vco_table.txt] w]
    puts $out "code vctrl_v f_ghz vpk_v tail_margin_v vint_v tries"
    foreach r [lsort -command vco::by_point $results] {
        puts $out [format "%d %.2f %.5f %.4f %.4f %.4f %d" [dict get $r code] [dict get $r vctrl] \
            [expr {[dict get $r f] / 1e9}] [dict get $r vpk] [dict get $r margin] [dict get $r vint] \
            [dict get $r tries]]
    }
    close $out

    # a larger shift means the point was read away from its settled state
    if {abs($largest) > 0.030} {
        error [format "vco: the settled estimate still moves a swing by %.1f mV, more than 30 mV" [expr {1e3 * $largest}]]
    }
    if {$mode eq "sweep"} {
        osc_swing::check_samples $results vpk
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch vco::main message]} {
        puts stderr $message
        exit 1
    }
}
