#!/usr/bin/env tclsh
# osc_step: 20 mV vctrl step on the loaded oscillator, AAC free and AAC held

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts osc_sweep.tcl]
source [file join $here .. scripts freq_step.tcl]

# vctrl points (SIGNOFF_VCTRL gives one), step and times in s. The step comes t_step after
# the start from the pre-run's AAC state, and in the held case hold rises 20 ns before it.
set vctrl_points {0.35 0.85 1.35}
set step_v 0.02
set t_step 100e-9
set t_hold 80e-9
set observe 500e-9
set bin 1e-9
set prerun 90e-9
set prerun_codes {0 16 31}
set fit [dict create pre 18e-9 fast 4e-9 tau_min 1e-9 tau_max $observe]

# Loaded oscillators, each with its own bias block, from the pre-run's AAC state. copies:
# {suffix stepped held} each. The frequency still drifts after the start by about 5 % of the
# step over the run (ss, 0.35 V), with the AAC free or held, so each stepped copy has an
# unstepped twin whose frequency is subtracted. A 10 ps step would halve the cost, but its
# 1 ns bins scatter by about 4 % of the step against 1 % at 5 ps (ss, 0.35 V).
proc step_deck {title code vctrl state copies name} {
    global step_v t_step t_hold observe
    set vdd $::env(SIGNOFF_VDD)
    set tstop [expr {$t_step + $observe}]
    set lines [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__conb_1}] ""]
    lappend lines "* supplies: oscillators, their loads, bias and drivers" \
        "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_ctl vdd_ctl 0 $vdd" ""

    set high [expr {$vctrl + $step_v}]
    set saves {}
    set ics {}
    set columns {}
    foreach copy $copies {
        lassign $copy s stepped held
        lappend lines "* oscillator $s, band $code, vctrl $vctrl V[expr {$stepped ? " stepped" : ""}][expr {$held ? ", AAC held" : ""}]" \
            "xtie_$s 0 0 vdd_ctl vdd_ctl hi_$s lo_$s sky130_fd_sc_hd__conb_1" \
            "xbias_$s vdd_ctl 0 hi_$s iref_$s vref_$s vbn_$s vcm_$s vbv_$s vmid_$s vwin_hi_$s vwin_lo_$s bias" \
            [spice::bias_nodeset xbias_$s] \
            "xpump_diode_$s iref_$s iref_$s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16"
        for {set bit 0} {$bit < 5} {incr bit} {
            set in [expr {($code >> $bit) & 1 ? "lo_$s" : "hi_$s"}]
            lappend lines "xi_b${bit}_$s $in 0 0 vdd_ctl vdd_ctl b${bit}_$s sky130_fd_sc_hd__inv_1"
        }
        if {$held} {
            lappend lines "vhold_in_$s hold_in_$s 0 pwl(0 $vdd $t_hold $vdd [expr {$t_hold + 100e-12}] 0)"
        } else {
            lappend lines "vhold_in_$s hold_in_$s 0 $vdd"
        }
        lappend lines "xi_hold_$s hold_in_$s 0 0 vdd_ctl vdd_ctl hold_$s sky130_fd_sc_hd__inv_1"
        if {$stepped} {
            lappend lines "vctl_$s vctrl_$s 0 pwl(0 $vctrl $t_step $vctrl [expr {$t_step + 100e-12}] $high)"
        } else {
            lappend lines "vctl_$s vctrl_$s 0 $vctrl"
        }
        lappend lines "xcoil_$s tp_$s tn_$s 0 coil" \
            "xcore_$s vdd_osc tp_$s tn_$s vtail_$s hi_$s vco_core" \
            "xvar_$s tp_$s tn_$s vctrl_$s vbv_$s varactor" \
            "xbank_$s tp_$s tn_$s b0_$s b1_$s b2_$s b3_$s b4_$s vdd_osc 0 bank" \
            "xaac_$s vdd_osc 0 tp_$s tn_$s vref_$s hi_$s hold_$s vtail_$s aac" \
            "xbuf_$s vdd_load 0 tp_$s tn_$s vbn_$s vcm_$s clkp_$s clkn_$s vco_buf" \
            "xdiv_$s vdd_load 0 clkn_$s clkp_$s vbn_$s lo_$s d2p_$s d2n_$s cml_div2" \
            "cw_tp_$s tp_$s 0 4f" "cw_tn_$s tn_$s 0 4f" "cw_vtail_$s vtail_$s 0 5f" \
            "c_clkp_$s clkp_$s 0 50f" "c_clkn_$s clkn_$s 0 50f" "c_d2p_$s d2p_$s 0 25f" "c_d2n_$s d2n_$s 0 25f" ""
        set vint [dict get $state vint]
        lappend ics ".ic v(xaac_$s.vint)=$vint v(vtail_$s)=$vint v(xaac_$s.vdet)=[dict get $state vdet]" \
            ".ic v(tp_$s)=0.01 v(tn_$s)=-0.01"
        lappend saves v(tp_$s) v(tn_$s) v(xaac_$s.vint)
        lappend columns "let vd_$s = v(tp_$s) - v(tn_$s)" "let vint_$s = v(xaac_$s.vint)"
    }

    lappend lines "* start from the pre-run's settled AAC state" {*}$ics ""
    set names [lmap copy $copies {set s [lindex $copy 0]; list vd_$s vint_$s}]
    lappend lines ".options method=trap klu" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "option numdgt=10" "save [join $saves { }]" \
        "tran 5p $tstop [expr {$t_step - 30e-9}] 5p" {*}$columns \
        "wrdata $name.txt [join [concat {*}$names] { }]" "quit" ".endc" ".end"
    return [join $lines \n]
}

proc main {} {
    global vctrl_points step_v t_step bin prerun prerun_codes fit
    set dir [loop::env SIGNOFF_DIR]
    set where "$::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C"
    set vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]
    set wall 0.0
    if {[info exists ::env(SIGNOFF_VCTRL)] && $::env(SIGNOFF_VCTRL) ne ""} {
        set vctrl_points [list $::env(SIGNOFF_VCTRL)]
    }

    # Band for 4.0 GHz at vmid, unless one is given. The pre-runs use a 10 ps step, which runs
    # the tank about 0.5 % slow, so the band may sit one off the loop's own choice.
    if {[info exists ::env(SIGNOFF_CODE)] && $::env(SIGNOFF_CODE) ne ""} {
        set code [expr {int(round($::env(SIGNOFF_CODE)))}]
    } else {
        set pre [osc_sweep::aac_prerun [dict create title "osc_step: pre-run at bands $prerun_codes, $where" \
            copies [lmap c $prerun_codes {list c$c 0.85 $c}] temps {} vint0 $vint0] step_band $prerun]
        set wall [expr {$wall + [dict get $pre wall]}]
        set freqs {}
        foreach c $prerun_codes {
            set data [measure::read_columns [file join $dir [osc_sweep::copy_file step_band c$c ""]] [list time vd_c$c]]
            lappend freqs [osc_sweep::frequency [dict get $data time] [dict get $data vd_c$c] \
                [expr {$prerun - 5e-9}] $prerun]
        }
        set code [freq_step::band_for $prerun_codes $freqs 4.0e9]
    }
    puts "code = $code"

    # settled AAC state at each vctrl point
    set copies {}
    foreach v $vctrl_points {
        lappend copies [list v[string map {. p} $v] $v $code]
    }
    set pre [osc_sweep::aac_prerun [dict create title "osc_step: pre-run at band $code, $where" \
        copies $copies temps {} vint0 $vint0] step_pre $prerun]
    set wall [expr {$wall + [dict get $pre wall]}]
    set states [dict get $pre ""]

    set worst [dict create]
    foreach v $vctrl_points {
        set point v[string map {. p} $v]
        # each copy in a deck of its own, which runs faster than four in one
        foreach {copy stepped held} {free 1 0 free_twin 0 0 held 1 1 held_twin 0 1} {
            set name step_${point}_$copy
            set title "osc_step: band $code, vctrl $v V[expr {$stepped ? " + [format %.0f [expr {$step_v * 1e3}]] mV" : ""}], AAC [expr {$held ? "held" : "free"}], $where"
            set deck [step_deck $title $code $v [dict get $states $point] [list [list $copy $stepped $held]] $name]
            set wall [expr {$wall + [loop::simulate $deck $name]}]
        }
        point_figures $dir $v worst
    }
    print_worst $worst
    puts [format "wall_s = %.0f" $wall]
}

# Figures of one vctrl point from its four waveforms in dir, printed, and each case's t95 and
# slow share added to the dict in worstVar
proc point_figures {dir v worstVar} {
    global step_v t_step bin fit
    upvar $worstVar worst
    set point v[string map {. p} $v]
    set waves [dict create]
    foreach copy {free free_twin held held_twin} {
        set data [measure::read_columns [file join $dir step_${point}_$copy.txt] [list time vd_$copy]]
        dict set waves $copy [list [dict get $data time] [dict get $data vd_$copy]]
    }

    foreach case {free held} {
        lassign [dict get $waves $case] times values
        set span [list [lindex $times 0] [lindex $times end] $bin]
        lassign [freq_step::binned $times $values {*}$span] bt bf
        lassign [dict get $waves ${case}_twin] times values
        lassign [freq_step::binned $times $values {*}$span] - twin
        set bf [lmap a $bf b $twin {expr {$a - $b}}]

        # The twin takes the baseline to exactly zero, so the bins' floor of scatter is given
        # from the twin's own frequency.
        set floor [expr {1e-6 * [tcl::mathop::+ {*}$twin] / [llength $twin]}]
        if {[catch {freq_step::figures $bt $bf $t_step [dict merge $fit [list floor $floor]]} f]} {
            error "osc_step: AAC $case at $v V: $f"
        }
        set label ${case}_[string map {. p} $v]
        puts [format "%s_kvco_mhz_v = %.2f" $label [expr {[dict get $f final] / $step_v / 1e6}]]
        puts [format "%s_t95_ns = %.2f" $label [expr {[dict get $f t95] * 1e9}]]
        puts [format "%s_slow_share_pct = %.2f" $label [expr {100.0 * [dict get $f slow_share]}]]
        puts [format "%s_slow_tau_ns = %.1f" $label [expr {[dict get $f tau] * 1e9}]]
        set index 0
        foreach mode [dict get $f modes] {
            lassign $mode share tau
            incr index
            puts [format "%s_mode%d_share_pct = %.2f" $label $index [expr {100.0 * $share}]]
            puts [format "%s_mode%d_tau_ns = %.1f" $label $index [expr {$tau * 1e9}]]
        }
        puts [format "%s_fit_rms_pct = %.2f" $label [expr {100.0 * [dict get $f fit_rms]}]]
        dict lappend worst ${case}_t95 [dict get $f t95]
        dict lappend worst ${case}_share [dict get $f slow_share]

        # the response itself, for the model's fit
        set out [open [file join $dir step_${point}_$case.response.txt] w]
        puts $out "t_ns df_mhz"
        foreach t $bt df $bf {
            puts $out [format "%.3f %.5f" [expr {($t - $t_step) * 1e9}] [expr {$df / 1e6}]]
        }
        close $out
    }
}

# worst over the vctrl points
proc print_worst {worst} {
    foreach case {free held} {
        puts [format "%s_t95_max_ns = %.2f" $case [expr {[measure::worst_abs [dict get $worst ${case}_t95]] * 1e9}]]
        puts [format "%s_slow_share_max_pct = %.2f" $case [expr {100.0 * [measure::worst_abs [dict get $worst ${case}_share]]}]]
    }
}

# Figures again from a finished run's waveforms: tclsh bench/osc_step.tcl reread DIR
proc reread {dir} {
    global vctrl_points
    if {[info exists ::env(SIGNOFF_VCTRL)] && $::env(SIGNOFF_VCTRL) ne ""} {
        set vctrl_points [list $::env(SIGNOFF_VCTRL)]
    }
    set worst [dict create]
    foreach v $vctrl_points {
        point_figures $dir $v worst
    }
    print_worst $worst
}

if {[lindex $argv 0] eq "reread"} {
    if {[llength $argv] != 2 || [catch {reread [lindex $argv 1]} message]} {
        puts stderr [expr {[llength $argv] != 2 ? "osc_step: reread needs one run directory" : $message}]
        exit 1
    }
    exit 0
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
