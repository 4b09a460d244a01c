#!/usr/bin/env tclsh
# swing: settled tank swing and tail margin over every code at both ends of the vctrl window

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts osc_swing.tcl]

namespace eval swing {
    variable edge 100e-12
}

# piecewise-linear source that holds each level from its time and moves in one edge
proc swing::steps {times levels} {
    variable edge
    set points [list 0 [lindex $levels 0]]
    foreach t [lrange $times 1 end] level [lrange $levels 1 end] previous [lrange $levels 0 end-1] {
        if {$level != $previous} {
            lappend points $t $previous [expr {$t + $edge}] $level
        }
    }
    return "pwl([join $points { }])"
}

proc swing::deck {points opts} {
    set vdd [loop::env SIGNOFF_VDD]
    set tstop [expr {[dict get $opts tstop] + 1e-9}]
    set dev "sky130_fd_pr__nfet_01v8"

    set lines [list "* [dict get $opts title]" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1}] ""]

    lappend lines "* supplies: oscillator, its load, bias block and the bench drivers apart" \
        "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_bias vdd_bias 0 $vdd" \
        "vbench vbench 0 $vdd" "xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1" ""

    lappend lines "* bias block, iref into the pump's reference diode" \
        "xbias vdd_bias 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" \
        "xm_iref iref iref 0 0 $dev w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16" \
        "cw_iref iref 0 20f" ""

    # code and vctrl schedule
    set times {}
    set codes {}
    set vctrls {}
    foreach point $points {
        lappend times [dict get $point start]
        lappend codes [dict get $point code]
        lappend vctrls [dict get $point vctrl]
    }
    lappend lines "* tuning voltage" "vctl vctrl 0 [swing::vctrl_pwl $times $vctrls [dict get $opts ramp]]" ""
    lappend lines "* band code through kit inverters"
    for {set bit 0} {$bit < 5} {incr bit} {
        set levels {}
        foreach code $codes {
            lappend levels [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        }
        lappend lines "vb$bit b${bit}_in 0 [swing::steps $times $levels]" \
            "xi_b$bit b${bit}_in 0 0 vbench vbench b$bit sky130_fd_sc_hd__inv_2"
    }
    lappend lines ""

    # en rises at 2 ns, so the AAC leaves its reset at the largest tail current
    set ten [dict get $opts t_en]
    lappend lines "* enable, hold low" \
        "ven en_in 0 pwl(0 $vdd $ten $vdd [expr {$ten + 100e-12}] 0)" \
        "xi_en en_in 0 0 vbench vbench en sky130_fd_sc_hd__inv_2" \
        "xi_hold hi 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2" \
        "xi_rst hi 0 0 vbench vbench rst sky130_fd_sc_hd__inv_2" ""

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

    set tk [expr {$ten + 0.2e-9}]
    lappend lines "* start-up kick, 100 uA for 0.3 ns" \
        "ikick 0 tp pwl(0 0 $tk 0 [expr {$tk + 50e-12}] 100u [expr {$tk + 300e-12}] 100u [expr {$tk + 350e-12}] 0)" ""

    set tail "@m.xcore.xm_tail.msky130_fd_pr__pfet_01v8"
    # KLU gave the waveforms of Sparse 1.3 to 0.1 mV, and ran this bench 4-12 % faster
    lappend lines ".options method=trap klu" \
        ".tran [dict get $opts tstep] $tstop 0 [dict get $opts maxstep]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "save v(tp) v(tn) v(vdd_osc) v(xcore.vs) v(xaac.vint) v(xaac.vdet) v(xaac.vrep) $tail\[vdsat\]" \
        "run" \
        "let vd = v(tp) - v(tn)" \
        "let vsd = v(vdd_osc) - v(xcore.vs)" \
        "let vdsat = abs($tail\[vdsat\])" \
        "let vint = v(xaac.vint)" \
        "let verr = v(xaac.vdet) - v(xaac.vrep)" \
        "wrdata swing.txt vd vsd vdsat vint verr" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# vctrl holds each point's level and moves between levels in a slow ramp
proc swing::vctrl_pwl {times levels ramp} {
    set points [list 0 [lindex $levels 0]]
    foreach t [lrange $times 1 end] level [lrange $levels 1 end] previous [lrange $levels 0 end-1] {
        if {$level != $previous} {
            lappend points $t $previous [expr {$t + $ramp}] $level
        }
    }
    return "pwl([join $points { }])"
}

# amplitude, detector error, integrator slope and tail margin over one window
proc swing::read_window {data t0 t1} {
    set times [dict get $data time]
    set inside {}
    set vint {}
    foreach t $times v [dict get $data vint] {
        if {$t >= $t0 && $t <= $t1} {
            lappend inside $t
            lappend vint $v
        }
    }
    set vsd [measure::mean $times [dict get $data vsd] $t0 $t1]
    set vdsat [measure::mean $times [dict get $data vdsat] $t0 $t1]
    return [dict create amplitude [osc_swing::amplitude $times [dict get $data vd] $t0 $t1] \
        error [measure::mean $times [dict get $data verr] $t0 $t1] \
        rate [lindex [osc_swing::line $inside $vint] 0] \
        margin [expr {$vsd - $vdsat}] \
        vint [measure::mean $times [dict get $data vint] $t0 $t1]]
}

proc swing::main {} {
    set dir [loop::env SIGNOFF_DIR]
    set corner [loop::env SIGNOFF_CORNER]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set mode [expr {$seed eq "" ? "sweep" : "sample"}]

    set plan [osc_swing::plan $mode]
    set points [dict get $plan points]
    set window [dict get $plan window]
    # Steps of 20 ps, 12.5 a cycle, read the sweep's extremes at tt within 5 mV of a 10 ps
    # run, at 0.6 of its cost.
    set opts [dict merge $plan [dict create title "swing: tank swing over the codes at $corner ($mode)" \
        tstep 20e-12 maxstep 20e-12 t_en 2e-9]]
    set wall [loop::simulate [swing::deck $points $opts] swing]
    set data [measure::read_columns [file join $dir swing.txt] {time vd vsd vdsat vint verr}]

    # The AAC settles with a time constant of 60 to 250 ns, far longer than a point's dwell,
    # so each point's settled swing is estimated from the detector error it still has (see
    # osc_swing::settled). The detector gain comes from the end of the start-up, and the
    # integrator's null from its slope against the error over every window.
    set settle [dict get $plan settle]
    set start {}
    for {set t [expr {$settle - 150e-9}]} {$t < $settle - 1e-12} {set t [expr {$t + 10e-9}]} {
        lappend start [swing::read_window $data $t [expr {$t + $window}]]
    }
    # long dwells add windows every 10 ns, from 30 ns after the step, for the null
    set results {}
    set track {}
    foreach point $points {
        set t1 [dict get $point end]
        lappend results [dict merge $point [swing::read_window $data [expr {$t1 - $window}] $t1]]
        if {$point eq [lindex $points 0]} {
            continue
        }
        for {set t [expr {[dict get $point start] + 30e-9}]} {$t < $t1 - $window - 10e-9} {set t [expr {$t + 10e-9}]} {
            lappend track [swing::read_window $data $t [expr {$t + $window}]]
        }
    }
    set amplitudes {}
    set errors {}
    foreach r $start {
        lappend amplitudes [dict get $r amplitude]
        lappend errors [dict get $r error]
    }
    set gain [lindex [osc_swing::line $amplitudes $errors] 0]
    set rates {}
    set errors {}
    foreach r [concat $start $track $results] {
        lappend rates [dict get $r rate]
        lappend errors [dict get $r error]
    }
    lassign [osc_swing::line $errors $rates] k b
    if {$k <= 0} {
        error "swing: the integrator's slope does not rise with the detector error (gain $k /s)"
    }
    set null [expr {-$b / $k}]

    set corrected {}
    set largest 0.0
    foreach r $results {
        set vpk [osc_swing::settled [dict get $r amplitude] [dict get $r error] $null $gain]
        set shift [expr {$vpk - [dict get $r amplitude]}]
        if {abs($shift) > abs($largest)} {
            set largest $shift
        }
        lappend corrected [dict replace $r vpk $vpk]
        puts stderr [format "code %2d vctrl %.2f swing %.4f settled %.4f error %+.5f vint %.4f margin %.3f" \
            [dict get $r code] [dict get $r vctrl] [dict get $r amplitude] $vpk [dict get $r error] \
            [dict get $r vint] [dict get $r margin]]
    }
    lassign [osc_swing::worst $corrected vpk] low high
    lassign [osc_swing::worst $corrected margin] tight
    puts [format "vpk_min_v = %.4f" [dict get $low vpk]]
    puts [format "vpk_max_v = %.4f" [dict get $high vpk]]
    puts [format "vpk_min_code = %d" [dict get $low code]]
    puts [format "vpk_min_vctrl_v = %.2f" [dict get $low vctrl]]
    puts [format "vpk_max_code = %d" [dict get $high code]]
    puts [format "vpk_max_vctrl_v = %.2f" [dict get $high vctrl]]
    puts [format "tail_margin_v = %.4f" [dict get $tight margin]]
    puts [format "tail_margin_code = %d" [dict get $tight code]]
    puts [format "tail_margin_vctrl_v = %.2f" [dict get $tight vctrl]]
    puts [format "settle_shift_mv = %.1f" [expr {1e3 * $largest}]]
    puts [format "detector_gain = %.3f" $gain]
    puts [format "integrator_null_mv = %.2f" [expr {1e3 * $null}]]
    puts [format "wall_s = %.0f" $wall]
    if {$mode eq "sweep"} {
        osc_swing::check_samples $corrected vpk
    }
}

if {[catch swing::main message]} {
    puts stderr $message
    exit 1
}
