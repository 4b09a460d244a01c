#!/usr/bin/env tclsh
# lock: settling run with the oscillator and dividers fitted at the corner, the rest on transistors

set lockHere [file dirname [file normalize [info script]]]
source [file join $lockHere loop.tcl]
source [file join $lockHere lock_post.tcl]
source [file join $lockHere .. model characterise.tcl]

namespace eval lock {
    # about twice the slowest settling into 20 ps (0.97 us at ss); at 1.6 us the ff error
    # still moved 3 ps over the last ten cycles
    variable tstop 2.0e-6
    variable late 1e-9
    variable t_pump 14e-9
}

proc lock::run_name {corner} {
    return "settling run, behavioural oscillator and dividers (model/vco.va fitted at $corner),\
transistor bias, detector, pump, filter, preset and windows"
}

# f(code) at vmid from the fitted bank, where the varactor's share is zero
proc lock::band_freqs {fit} {
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [expr {1e9 / sqrt([characterise::bank_term $fit $code])}]
    }
    return $freqs
}

# vctrl for 4.0 GHz on the fitted curve of a band. A band that misses the target inside the
# sweep gets the end of the sweep beyond which it lies, so the window check still steps it.
proc lock::lock_vctrl {fit code} {
    set volts [dict get $fit volts]
    set a [characterise::bank_term $fit $code]
    set freqs [lmap b [dict get $fit share] {expr {1e9 / sqrt($a + $b)}}]
    set point [kvco::lock_point $volts $freqs $band::target_hz]
    if {$point ne ""} {
        return [lindex $point 0]
    }
    if {[lindex $freqs 0] > $band::target_hz} {
        return [lindex $volts 0]
    }
    return [lindex $volts end]
}

# The logic's rule on the fitted oscillator: binary search at vmid, then the window step.
# Returns a dict of searched, code and vctrl.
proc lock::choose_band {fit} {
    lassign [band::search [lock::band_freqs $fit]] searched fail
    if {$fail} {
        error "lock: band search fails, no fitted band reaches 4.0 GHz at vmid"
    }
    set first [lock::lock_vctrl $fit $searched]
    lassign [band::window_step $searched $first] code fail
    if {$fail} {
        error [format "lock: band %d needs %.3f V for 4.0 GHz and no band is left to step to" $searched $first]
    }
    set vctrl [lock::lock_vctrl $fit $code]
    if {$vctrl <= [lindex [dict get $fit volts] 0] || $vctrl >= [lindex [dict get $fit volts] end]} {
        error [format "lock: band %d does not make 4.0 GHz inside the fitted sweep" $code]
    }
    return [dict create searched $searched code $code vctrl $vctrl]
}

# Settling deck. The model's fb reaches the detector through a kit inverter, like ref_clk,
# so the detector sees the model's falling edge, half a reference period after its whole
# cycle; the start phase allows for it.
proc lock::deck {fit osdi choice title} {
    variable tstop
    variable late
    variable t_pump
    set vdd [dict get $fit vdd]
    set code [dict get $choice code]
    set vctrl [dict get $choice vctrl]
    set period [expr {1.0 / $model::fref}]
    set tref0 2e-9

    set lines [list "* $title" \
        ".include [spice::env SIGNOFF_HEADER]" \
        ".include [spice::env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__inv_1}] ""]

    lappend lines "* supplies, the IP's blocks apart from the bench drivers" "vdd vdd 0 $vdd" "vbench vbench 0 $vdd" \
        "xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1" ""

    set inverted {}
    foreach {t v} [loop::ref_pwl $vdd $tstop 1 0] {
        lappend inverted $t [expr {$vdd - $v}]
    }
    lappend lines "* reference through a kit inverter" "vrefsrc refsrc 0 pwl([join $inverted { }])" \
        "xrefdrv refsrc 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2" ""

    lappend lines "* pump enable" \
        "vpumpsrc pumpsrc 0 pwl(0 $vdd $t_pump $vdd [expr {$t_pump + 100e-12}] 0)" \
        "xpumpdrv pumpsrc 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2" ""

    lappend lines "* oscillator and dividers, model/vco.va, band $code held" {*}[model::vco_model $fit]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vb$bit b$bit 0 [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    lappend lines "vrun run 0 $vdd" "nvco vctrl b0 b1 b2 b3 b4 run fbm dphase trun vcofit" \
        "xfbdrv fbm 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2" \
        "* varactor load on vctrl and its leakage, from the tuning run" \
        "cvar vctrl 0 [dict get $fit cvar]" "rslow vctrl slow [dict get $fit rslow]" \
        "cslow slow 0 [dict get $fit cslow]" "ileak vctrl 0 dc [expr {-[dict get $fit leak]}]" ""

    lappend lines "* blocks as in pll4g" \
        "xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xrefc ref_clk 0 0 vdd vdd refc sky130_fd_sc_hd__clkbuf_2" \
        "xfbc fb 0 0 vdd vdd fbc sky130_fd_sc_hd__clkbuf_2" \
        "xrst vdd 0 refc hi div_run restart" \
        "xrsti div_run 0 0 vdd vdd div_rst sky130_fd_sc_hd__inv_1" \
        "xt4 vdd 0 fbc div_run fb2 fb2b tspc_div2" \
        "xtctl vdd 0 refc hi clk_ctl clk_ctlb tspc_div2" \
        "xpfd vdd 0 ref_clk fb pump_en up upb dn dnb pfd" \
        "xcp vdd 0 up upb dn dnb iref pump_en vcp cp" \
        "xlpf vcp vctrl 0 lpf" \
        "xpre vdd 0 vctrl vmid lo preset" \
        "xlockwin vdd 0 up dn ref_clk fb late lockwin" \
        "xvwin vdd 0 vctrl clk_ctl lo vwin_hi vwin_lo window_high window_low vwin" ""

    lappend lines "* wire loads of pll4g on these nets, and the bench loads of loop.tcl" \
        "cw_vctrl vctrl 0 15f" "cw_vcp vcp 0 10f" "cw_ref ref_clk 0 10f" "cw_fb fb 0 10f" \
        "cw_up up 0 3f" "cw_dn dn 0 3f" "cw_upb upb 0 3f" "cw_dnb dnb 0 3f" "cw_iref iref 0 20f" \
        "cw_late late 0 5f" "cw_vwin_hi vwin_hi 0 20f" "cw_vwin_lo vwin_lo 0 20f" \
        "clctl clk_ctl 0 20f" "clfb2 fb2 0 10f" ""

    # at a ref edge the model's phase is a half cycle past whole when fb's falling edge is on time
    set phase [expr {0.5 - ($late + $tref0) / $period}]
    lappend lines "* filter at the band's vctrl, fb late by [expr {$late * 1e9}] ns" \
        ".ic v(vctrl)=$vctrl v(vcp)=$vctrl v(xlpf.zr)=$vctrl v(slow)=$vctrl v(dphase)=$phase v(trun)=0" ""

    # The model's phase nodes are held by .ic alone in the operating point, so it converges
    # slowly; at ff the default 100 iterations ran out in every gmin and source step. The
    # 1 TOhm shunts (under 2 pA a node) cut the Newton iterations of the first 20 ns at ff
    # from 33736 to 4538 with the lock window's arming latches in.
    lappend lines ".options method=trap klu itl1=1000 rshunt=1e12" \
        ".tran 10p $tstop 0 20p" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(ref_clk) v(fb) v(vctrl)" "run" \
        "let ref = v(ref_clk)" "let fb = v(fb)" "let vctrl = v(vctrl)" \
        "linearize ref fb vctrl" "wrdata lock.txt ref fb vctrl" "rusage all" "quit" ".endc" ".end"
    return [join $lines \n]
}

proc lock::main {} {
    set dir [spice::env SIGNOFF_DIR]
    set vdd [spice::env SIGNOFF_VDD]
    set corner [spice::env SIGNOFF_CORNER]
    set name [lock::run_name $corner]
    puts "run: $name"

    set started [clock milliseconds]
    set fit [characterise::fit_loop 0]
    model::write_fit [file join $dir fit.txt] $fit \
        "bench/lock.tcl at $corner, $vdd V, [spice::env SIGNOFF_TEMP] C, oscillator alone" {pump filter}
    set osdi [characterise::compile_model]
    set fitWall [expr {([clock milliseconds] - $started) / 1000.0}]

    set choice [lock::choose_band $fit]
    puts "search_code = [dict get $choice searched]"
    puts "band_code = [dict get $choice code]"
    puts [format "vctrl_start_v = %.4f" [dict get $choice vctrl]]
    puts [format "fit_wall_s = %.0f" $fitWall]

    set wall [dict get [spice::simulate [lock::deck $fit $osdi $choice "lock: $name"] lock] wall]

    lassign [lock_post::judge lock [file join $dir lock.txt] {time ref fb vctrl} $vdd] data vctrl reason
    puts [format "wall_s = %.0f" $wall]
    puts [format "bench_wall_s = %.0f" [expr {$fitWall + $wall}]]
    if {$reason ne ""} {
        puts stderr "lock: $reason"
    }
    lock_post::window_check lock $vctrl [dict get $choice code] [dict get $choice vctrl] fit
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch lock::main message]} {
        puts stderr $message
        exit 1
    }
}
