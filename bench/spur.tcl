#!/usr/bin/env tclsh
# spur: reference spur of detector, pump, filter and bias in lock, with the oscillator's gain

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spur.tcl]

namespace eval spur_bench {
    variable fref 125e6
    variable period 8e-9
    variable points {0.35 0.85 1.35}
    variable step 0.05

    # the oscillator's gain is measured in a middle band and scaled to 4.0 GHz
    variable code 15
    variable ftarget 4.0e9

    # fb moves by these shifts on each side of the static offset, after the pump has
    # settled for some cycles, and each shift gets a number of cycles. The net charge
    # settles within one cycle of the pump's start and of the shift, and then drifts by
    # about 2 % a cycle as vctrl walks, so two settle cycles are enough.
    variable shifts {50e-12 100e-12}
    variable settle 2
    variable cycles 2

    # Steps of 5 ps, at most 10 ps, in the lock runs. At tt and vctrl 0.35 V they gave the
    # ripple within 0.1 dB and the static offset within 0.3 ps of 2 ps steps at most 5 ps, in
    # about half the time. A 20 ps ceiling moved the offset by 4.4 ps.
    variable lock_step {5e-12 10e-12}

    # Mismatch samples lock at this vctrl only, where the nominal runs see the most ripple,
    # and take Kvco at the top of the architecture's range instead of an oscillator run,
    # because pump and detector mismatch does not move the oscillator. Every nominal run
    # checks that each measured Kvco stays under the bound and that the sample point, at the
    # bound, lies within the margin of its own worst spur.
    variable sample_point 0.35
    variable kvco_bound 200e6
    variable sample_margin 3.0
}

proc spur_bench::header {title cells} {
    return [list "* $title" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        [spice::kit_cells $cells] ""]
}

# Pump currents with the switches held, into vcp held at each point, as in the cp bench
proc spur_bench::dc_deck {points} {
    set vdd [loop::env SIGNOFF_VDD]
    set lines [spur_bench::header "spur: pump currents at $::env(SIGNOFF_CORNER)" \
        {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1}]
    lappend lines "vdd vdd 0 $vdd" "xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1" \
        "xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "vupin upin 0 0" "vdnin dnin 0 0" \
        "xiu1 upin 0 0 vdd vdd up sky130_fd_sc_hd__inv_2" \
        "xiu2 up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2" \
        "xid1 dnin 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2" \
        "xid2 dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2" \
        "xcp vdd 0 up upb dn dnb iref hi vcp cp" \
        "vhold vcp 0 0.85" "" ".control" "set num_threads=1" "op"
    foreach vc $points {
        # each op opens a new plot, so the currents are carried in variables
        lappend lines "alter vhold dc = $vc" \
            "alter vupin dc = 0" "alter vdnin dc = $vdd" "op" "let tmp = i(vhold)" "set iup = \"\$&tmp\"" \
            "alter vupin dc = $vdd" "alter vdnin dc = 0" "op" "let tmp = -i(vhold)" "set idn = \"\$&tmp\"" \
            "echo \"dc $vc \$iup \$idn\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# oscillator of the swing bench at one code; vctrl steps down, up and down again round each point
proc spur_bench::osc_deck {schedule tstop} {
    variable code
    set vdd [loop::env SIGNOFF_VDD]
    set lines [spur_bench::header "spur: oscillator gain at $::env(SIGNOFF_CORNER)" \
        {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1}]
    lappend lines "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_bias vdd_bias 0 $vdd" \
        "vbench vbench 0 $vdd" "xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1" \
        "xbias vdd_bias 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16" ""

    set pwl {}
    set previous ""
    foreach {t v} $schedule {
        if {$previous ne ""} {
            lappend pwl [expr {$t - 100e-12}] $previous
        }
        lappend pwl $t $v
        set previous $v
    }
    lappend lines "vctl vctrl 0 pwl([join $pwl { }])"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "xi_b$bit [expr {($code >> $bit) & 1 ? "lo" : "hi"}] 0 0 vbench vbench b$bit sky130_fd_sc_hd__inv_2"
    }
    lappend lines "ven en_in 0 pwl(0 $vdd 2e-9 $vdd 2.1e-9 0)" \
        "xi_en en_in 0 0 vbench vbench en sky130_fd_sc_hd__inv_2" \
        "xi_hold hi 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2" \
        "xi_rst hi 0 0 vbench vbench rst sky130_fd_sc_hd__inv_2" \
        "xcoil tp tn 0 coil" "xcore vdd_osc tp tn vtail en vco_core" "xvar tp tn vctrl vbv varactor" \
        "xbank tp tn b0 b1 b2 b3 b4 vdd_osc 0 bank" "xaac vdd_osc 0 tp tn vref en hold vtail aac" \
        "cw_tp tp 0 4f" "cw_tn tn 0 4f" "cw_vtail vtail 0 5f" "cw_vctrl vctrl 0 15f" \
        "xbuf vdd_load 0 tp tn vbn vcm clkp clkn vco_buf" "c_clkp clkp 0 50f" "c_clkn clkn 0 50f" \
        "xdiv vdd_load 0 clkp clkn vbn rst d2p d2n cml_div2" \
        "c_d2p d2p 0 25f" "c_d2n d2n 0 25f" \
        "ikick 0 tp pwl(0 0 2.2e-9 0 2.25e-9 100u 2.5e-9 100u 2.55e-9 0)" "" \
        ".options method=trap klu" ".tran 10p $tstop 0 10p" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(tp) v(tn)" "run" "let vd = v(tp) - v(tn)" "wrdata spur_osc.txt vd" "quit" ".endc" ".end"
    return [join $lines \n]
}

# fb leaves the last divide-by-two; its 250 MHz clock moves from the first shift to the second
proc spur_bench::fb_pwl {vdd tstop tswitch} {
    variable shifts
    set points {0 0}
    set t 1.8e-9
    while {$t < $tstop} {
        set edge [expr {$t + ($t < $tswitch ? [lindex $shifts 0] : [lindex $shifts 1])}]
        # the inverter turns this falling source edge into the rising clock edge
        lappend points [expr {$edge - 50e-12}] $vdd [expr {$edge + 50e-12}] 0
        lappend points [expr {$edge + 2e-9 - 50e-12}] 0 [expr {$edge + 2e-9 + 50e-12}] $vdd
        set t [expr {$t + 4e-9}]
    }
    return [lreplace $points 1 1 $vdd]
}

# Detector, pump and filter in lock at one vctrl, with the top's clock loads. fb sits at a
# fixed skew on each side of the static offset rather than following the pump's charge,
# because over a few cycles the loop would move it by far less than the skew we step.
# The pump is on from the operating point, so its matching loop starts settled, while the
# detector is held reset until after the first ref edge: a flip-flop state from the
# operating point would otherwise pump a long pulse before fb starts.
proc spur_bench::lock_deck {vc tstop tswitch} {
    variable period
    set vdd [loop::env SIGNOFF_VDD]
    set lines [spur_bench::header "spur: detector, pump and filter in lock at vctrl $vc" \
        {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__inv_1}]
    lappend lines "vdd vdd 0 $vdd" "vbench vbench 0 $vdd" \
        "xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1" \
        "vrunsrc runsrc 0 pwl(0 $vdd 1n $vdd 1.1n 0)" \
        "xrundrv runsrc 0 0 vbench vbench run sky130_fd_sc_hd__inv_2" \
        "xpumpdrv lo 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2" \
        "vpfdsrc pfdsrc 0 pwl(0 $vdd 6n $vdd 6.1n 0)" \
        "xpfddrv pfdsrc 0 0 vbench vbench pfd_en sky130_fd_sc_hd__inv_2" ""

    lappend lines "* reference through a kit inverter, with the top's loads" \
        "vrefsrc refsrc 0 pulse($vdd 0 2n 100p 100p [expr {$period/2 - 100e-12}] $period)" \
        "xrefdrv refsrc 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2" \
        "xrefc ref_clk 0 0 vdd vdd refc sky130_fd_sc_hd__clkbuf_2" \
        "xtctl vdd 0 refc hi clk_ctl clk_ctlb tspc_div2" \
        "xrst vdd 0 refc run div_run restart" \
        "xrsti div_run 0 0 vdd vdd div_rst sky130_fd_sc_hd__inv_1" \
        "cw_ref ref_clk 0 10f" "clctl clk_ctl 0 20f" ""

    lappend lines "* feedback from the last divide-by-two, with the fb/2 stage" \
        "vfbsrc fbsrc 0 pwl([join [spur_bench::fb_pwl $vdd $tstop $tswitch] { }])" \
        "xfbdrv fbsrc 0 0 vbench vbench q250b sky130_fd_sc_hd__inv_2" \
        "xt3 vdd 0 q250b div_run fbb fb tspc_div2" \
        "xfbc fb 0 0 vdd vdd fbc sky130_fd_sc_hd__clkbuf_2" \
        "xt4 vdd 0 fbc div_run fb2 fb2b tspc_div2" \
        "cw_fb fb 0 10f" "clfb2 fb2 0 10f" ""

    lappend lines "* bias, detector, pump, filter, preset off, varactor load" \
        "xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xpfd vdd 0 ref_clk fb pfd_en up upb dn dnb pfd" \
        "xcp vdd 0 up upb dn dnb iref pump_en vcp_out cp" \
        "vprobe vcp_out vcp 0" \
        "xlpf vcp vctrl 0 lpf" \
        "xpre vdd 0 vctrl vmid lo preset" \
        "xvar 0 0 vctrl vbv varactor" \
        "cw_vctrl vctrl 0 15f" "cw_vcp vcp 0 10f" "cw_up up 0 3f" "cw_dn dn 0 3f" \
        "cw_upb upb 0 3f" "cw_dnb dnb 0 3f" "cw_iref iref 0 20f" \
        ".ic v(vcp)=$vc v(vctrl)=$vc v(xlpf.zr)=$vc" ""

    variable lock_step
    lassign $lock_step tstep maxstep
    lappend lines ".options method=trap klu" ".tran $tstep $tstop 0 $maxstep" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(ref_clk) v(fb) v(up) v(dn) v(vctrl) i(vprobe)" "run" \
        "let ref = v(ref_clk)" "let fb = v(fb)" "let up = v(up)" "let dn = v(dn)" \
        "let vctrl = v(vctrl)" "let icp = i(vprobe)" \
        "wrdata spur_lock.txt ref fb up dn vctrl icp" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Oscillator gain: 6 ns at v - dv, v + dv and v - dv round each point, read from 1 ns after
# each step. That is the gain a 125 MHz ripple meets, because the varactor gates follow
# vctrl through their bias resistors only over tens of ns.
proc spur_bench::measure_kvco {points resultName} {
    variable step
    variable ftarget
    upvar $resultName kvco
    set dir [loop::env SIGNOFF_DIR]
    set tsettle 200e-9
    set dwell 6e-9
    set schedule [list 0 [expr {[lindex $points 0] - $step}]]
    set t $tsettle
    foreach vc $points {
        foreach v [list [expr {$vc - $step}] [expr {$vc + $step}] [expr {$vc - $step}]] {
            lappend schedule $t $v
            set t [expr {$t + $dwell}]
        }
    }
    set wall [loop::simulate [spur_bench::osc_deck $schedule [expr {$t + 1e-9}]] spur_osc]
    set osc [measure::read_columns [file join $dir spur_osc.txt] {time vd}]
    set times [dict get $osc time]
    set vd [dict get $osc vd]
    set t $tsettle
    foreach vc $points {
        set readings {}
        foreach i {0 1 2} {
            lappend readings [spur::frequency $times $vd [expr {$t + 1e-9}] [expr {$t + $dwell}]]
            set t [expr {$t + $dwell}]
        }
        set slope [spur::local_slope {*}$readings $step]
        set fmid [expr {0.5 * ([lindex $readings 1] + 0.5 * ([lindex $readings 0] + [lindex $readings 2]))}]
        # Kvco grows with f cubed at a fixed varactor slope, so the band's slope is moved to 4.0 GHz
        set kvco($vc) [expr {$slope * pow($ftarget / $fmid, 3)}]
        puts [format "kvco_mhz_v_at_%s = %.1f" $vc [expr {$kvco($vc) / 1e6}]]
        puts [format "f_osc_ghz_at_%s = %.4f" $vc [expr {$fmid / 1e9}]]
    }
    return $wall
}

# Static offset, reset pulse, lock vctrl and ripple harmonics at one vctrl. The detector
# starts on the second ref edge, and the shift moves half a period before the cycle after
# the first set, which is left out.
proc spur_bench::lock_point {vc} {
    variable period
    variable settle
    variable cycles
    set dir [loop::env SIGNOFF_DIR]
    set level [expr {[loop::env SIGNOFF_VDD] / 2.0}]
    set tswitch [expr {2e-9 + ($settle + $cycles + 0.5) * $period}]
    set tstop [expr {2e-9 + ($settle + 2 * $cycles + 2) * $period}]
    set wall [loop::simulate [spur_bench::lock_deck $vc $tstop $tswitch] spur_lock]
    set data [measure::read_columns [file join $dir spur_lock.txt] {time ref fb up dn vctrl icp}]
    set times [dict get $data time]

    # skew, net charge and ripple at each shift, each cycle from a quarter period before its ref edge
    set refEdges [measure::crossings $times [dict get $data ref] $level rise]
    set fbEdges [measure::crossings $times [dict get $data fb] $level rise]
    set side {}
    foreach first [list [expr {$settle + 1}] [expr {$settle + $cycles + 2}]] {
        set kept [lrange $refEdges $first [expr {$first + $cycles - 1}]]
        if {[llength $kept] != $cycles} {
            error "spur: [llength $refEdges] reference edges at vctrl $vc, too few"
        }
        set skews [measure::phase_errors $kept $fbEdges]
        set t0 [expr {[lindex $kept 0] - 0.25 * $period}]
        set charges [spur::net_charges $times [dict get $data icp] $t0 $period $cycles]
        set ripple {}
        foreach k {1 2 3} {
            lappend ripple [spur::phasor $times [dict get $data vctrl] $t0 $period $cycles $k]
        }

        # the reset pulse is the shorter of UP and DN
        set t1 [expr {$t0 + $cycles * $period}]
        set width [expr {min([spur::pulse_width $times [dict get $data up] $level $t0 $t1], \
                             [spur::pulse_width $times [dict get $data dn] $level $t0 $t1])}]
        lappend side [dict create skew [expr {[tcl::mathop::+ {*}$skews] / $cycles}] \
            charge [expr {[tcl::mathop::+ {*}$charges] / $cycles}] ripple $ripple width $width \
            vctrl [measure::mean $times [dict get $data vctrl] $t0 $t1]]
    }
    lassign $side a b
    set offset [spur::static_offset [dict get $a skew] [dict get $a charge] [dict get $b skew] [dict get $b charge]]
    set x [expr {($offset - [dict get $a skew]) / ([dict get $b skew] - [dict get $a skew])}]

    # ripple phasors are linear in the skew near lock, so they are interpolated to the offset
    set amplitudes {}
    foreach ra [dict get $a ripple] rb [dict get $b ripple] {
        set re [expr {[lindex $ra 0] + $x * ([lindex $rb 0] - [lindex $ra 0])}]
        set im [expr {[lindex $ra 1] + $x * ([lindex $rb 1] - [lindex $ra 1])}]
        lappend amplitudes [expr {hypot($re, $im)}]
    }
    return [dict create wall $wall offset $offset ripple $amplitudes \
        tr [expr {0.5 * ([dict get $a width] + [dict get $b width])}] \
        vctrl [expr {[dict get $a vctrl] + $x * ([dict get $b vctrl] - [dict get $a vctrl])}]]
}

proc spur_bench::main {} {
    variable fref
    variable sample_point
    variable kvco_bound
    variable sample_margin
    set dir [loop::env SIGNOFF_DIR]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set mode [expr {$seed eq "" ? "nominal" : "sample"}]
    set points [list $sample_point]
    if {$mode eq "nominal"} {
        set points $spur_bench::points
    }
    set wall 0.0

    # pump mismatch from held switches
    set wall [expr {$wall + [loop::simulate [spur_bench::dc_deck $points] spur_dc]}]
    set f [open [file join $dir spur_dc.log]]; set text [read $f]; close $f
    foreach vc $points {
        if {![regexp -line "^dc $vc (\\S+) (\\S+)\\s*$" $text -> iup idn]
            || ![string is double -strict $iup] || ![string is double -strict $idn] || $iup <= 0 || $idn <= 0} {
            error "spur: no pump currents at vcp $vc in spur_dc.log"
        }
        set mismatch($vc) [expr {($iup - $idn) / (0.5 * ($iup + $idn))}]
    }

    if {$mode eq "nominal"} {
        set wall [expr {$wall + [spur_bench::measure_kvco $points kvco]}]
    } else {
        puts stderr [format "spur: sample run, Kvco taken as its bound of %.0f MHz/V at vctrl %s V, without an oscillator run" \
            [expr {$kvco_bound / 1e6}] $sample_point]
        puts [format "kvco_bound_mhz_v = %.1f" [expr {$kvco_bound / 1e6}]]
        set kvco($sample_point) $kvco_bound
    }

    # Detector, pump and filter in lock at each point
    set worst -Inf
    set fundamental {}
    foreach vc $points {
        set lock [spur_bench::lock_point $vc]
        set wall [expr {$wall + [dict get $lock wall]}]
        puts [format "tr_ps_at_%s = %.1f" $vc [expr {[dict get $lock tr] * 1e12}]]
        puts [format "eps_pct_at_%s = %.2f" $vc [expr {100.0 * $mismatch($vc)}]]
        puts [format "offset_ps_at_%s = %.2f" $vc [expr {[dict get $lock offset] * 1e12}]]
        puts [format "vctrl_lock_v_at_%s = %.3f" $vc [dict get $lock vctrl]]

        set k 1
        foreach amplitude [dict get $lock ripple] {
            set sideband [spur::dbc $kvco($vc) $amplitude [expr {$k * $fref}]]
            puts [format "ripple_uv_h%d_at_%s = %.2f" $k $vc [expr {$amplitude * 1e6}]]
            puts [format "spur_dbc_h%d_at_%s = %.1f" $k $vc $sideband]
            if {$k == 1} {
                dict set fundamental $vc [dict create kvco $kvco($vc) ripple $amplitude]
                set worst [expr {max($worst, $sideband)}]
            }
            incr k
        }
    }
    if {$mode eq "nominal"} {
        set gap [spur::sample_check $fundamental $sample_point $kvco_bound $fref $sample_margin]
        puts [format "sample_point_gap_db = %.1f" $gap]
    }
    puts [format "spur_dbc = %.2f" $worst]
    puts [format "wall_s = %.0f" $wall]
}

if {[catch spur_bench::main message]} {
    puts stderr $message
    exit 1
}
