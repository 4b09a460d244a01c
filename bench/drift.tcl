#!/usr/bin/env tclsh
# drift: vctrl for 4.0 GHz from -40 to 125 C in the band the logic picks at this temperature

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts osc_sweep.tcl]
source [file join $here .. scripts band.tcl]

set temps {-40 27 125}
set curve_vctrl {0.35 0.6 0.85 1.1 1.35}
# calibration accepts vmid +- (window half-width + comparator offset)
set accept_half 0.145
# AAC pre-runs, as in the tune bench
set prerun 90e-9
set prerun_codes {0 16 31}
# vctrl of the two copies whose settled AAC state the curve copies interpolate
set prerun_vctrl {0.35 1.35}

# f(code) at vmid, with vctrl held by the preset gate, by groups of four codes as in the tune
# bench, each group from the settled AAC state at its middle code
proc search_sweep {dir} {
    global prerun prerun_codes
    lassign [osc_sweep::schedule [osc_sweep::gray_order 2] 6e-9 {2e-9 3e-9} 1.5e-9] tstop rows
    set where "$::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C"
    set vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]
    set pre [osc_sweep::aac_prerun [dict create title "drift: AAC pre-run at bands $prerun_codes, $where" \
        copies [lmap code $prerun_codes {list mid$code preset $code}] temps {} vint0 $vint0] \
        search_pre $prerun]
    set copies {}
    for {set base 0} {$base < 32} {incr base 4} {
        lappend copies [list mid$base preset $base]
    }
    set starts [osc_sweep::group_starts [dict get $pre ""] mid $prerun_codes 4]
    set opts [dict create title "drift: band codes at vmid, $where" \
        copies $copies rows $rows tstop $tstop temps {} file search starts $starts vint0 $vint0]
    set wall [expr {[dict get $pre wall] + [osc_sweep::simulate $opts search]}]

    set freqs [lrepeat 32 {}]
    set swings {}
    set unsettled {}
    for {set base 0} {$base < 32} {incr base 4} {
        set data [measure::read_columns [file join $dir [osc_sweep::copy_file search mid$base ""]] \
            [list time vd_mid$base vctrl_mid$base]]
        set times [dict get $data time]
        foreach row $rows {
            lassign $row low t1 t2
            set code [expr {$base + $low}]
            lassign [osc_sweep::running_frequency $times [dict get $data vd_mid$base] $t1 $t2 0.2] f peak
            lset freqs $code $f
            lappend swings $peak
            set message [osc_sweep::check_swing $peak "search, code $code"]
            if {$message ne ""} {
                lappend unsettled $message
            }
        }
        if {$base == 0} {
            set vctrlMid [dict get $data vctrl_mid0]
            set timesMid $times
        }
    }
    set vmid [measure::mean $timesMid $vctrlMid [expr {$tstop - 4e-9}] $tstop]
    return [list $freqs $vmid $wall $swings $unsettled]
}

# linear interpolation in vctrl between the two pre-run copies
proc interpolate {v a b} {
    global prerun_vctrl
    lassign $prerun_vctrl va vb
    return [expr {$a + ($b - $a) * ($v - $va) / ($vb - $va)}]
}

# f(vctrl) of one band at each temperature: one oscillator at each vctrl, settled from the
# operating point, so no vctrl step has to settle inside the run. A pre-run of the two end
# copies at all temperatures gives the settled AAC state, which the curve copies take by
# interpolation in vctrl. Each temperature is a run of its own, since .ic holds one state.
proc band_curves {dir code} {
    global temps curve_vctrl prerun prerun_vctrl
    set where "$::env(SIGNOFF_CORNER)"
    set preCopies {}
    foreach v $prerun_vctrl {
        lappend preCopies [list e[string map {. p} $v] $v]
    }
    set pre [osc_sweep::aac_prerun [dict create title "drift: AAC pre-run of band $code at the window ends, $where" \
        copies $preCopies code $code temps $temps vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]] \
        pre$code $prerun]
    set wall [dict get $pre wall]

    set copies {}
    set names {}
    foreach v $curve_vctrl {
        set name v[string map {. p} $v]
        lappend copies [list $name $v]
        lappend names $name
    }
    set curves [dict create]
    set swings [dict create]
    set steps {}
    set unsettled {}
    foreach temp $temps {
        lassign [lmap copy $preCopies {dict get $pre $temp [lindex $copy 0]}] a b
        lappend steps [dict get $a step] [dict get $b step]
        set starts [dict create]
        foreach v $curve_vctrl name $names {
            foreach key {vint vdet} {
                dict set starts $name $key [interpolate $v [dict get $a $key] [dict get $b $key]]
            }
        }
        set opts [dict create title "drift: band $code at five vctrl, $where $temp C" \
            copies $copies code $code tstop 8e-9 temps [list $temp] file curve$code starts $starts \
            vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]]
        set wall [expr {$wall + [osc_sweep::simulate $opts curve$code]}]

        set fs {}
        foreach name $names v $curve_vctrl {
            set data [measure::read_columns [file join $dir [osc_sweep::copy_file curve$code $name $temp]] \
                [list time vd_$name]]
            lassign [osc_sweep::running_frequency [dict get $data time] [dict get $data vd_$name] 5e-9 8e-9 0.2] f peak
            lappend fs $f
            dict lappend swings $temp $peak
            set message [osc_sweep::check_swing $peak "band $code at $v V, $temp C"]
            if {$message ne ""} {
                lappend unsettled $message
            }
        }
        dict set curves $temp $fs
    }
    return [list $curves $wall $swings $steps $unsettled]
}

proc main {} {
    global temps curve_vctrl accept_half
    set dir [loop::env SIGNOFF_DIR]
    set tChoose [loop::env SIGNOFF_TEMP]
    set tKey ""
    foreach temp $temps {
        if {abs($temp - $tChoose) < 0.01} {set tKey $temp}
    }
    if {$tKey eq ""} {
        error "drift: temperature $tChoose is not one of $temps"
    }

    # band search at vmid, then the window check after the first lock
    lassign [search_sweep $dir] freqs vmid wallSearch searchSwings unsettled
    set band::vmid $vmid
    lassign [band::search $freqs] searched fail
    if {$fail} {
        error "drift: no band reaches 4.0 GHz at vmid [format %.3f $vmid] V (calibration fails)"
    }
    lassign [band_curves $dir $searched] curves wallCurves swings steps more
    lappend unsettled {*}$more
    lassign [osc_sweep::vctrl_for $curve_vctrl [dict get $curves $tKey] 4.0e9] vFirst
    lassign [band::window_step $searched $vFirst] code fail
    if {$fail} {
        error "drift: the window step leaves the bank from band $searched"
    }
    if {$code != $searched} {
        lassign [band_curves $dir $code] curves wallStep swings steps more
        lappend unsettled {*}$more
        set wallCurves [expr {$wallCurves + $wallStep}]
    }

    # Each start is formed by holding the frequency that the chosen band makes at an accepted
    # edge at this temperature, as a band whose lock point sat at that edge would; its drift is
    # read off the band's own curves at the other temperatures.
    set edges [list [expr {$vmid - $accept_half}] [expr {$vmid + $accept_half}]]
    set drift [osc_sweep::drift_figures $curve_vctrl $curves $tKey $edges 4.0e9]
    set lock [dict get $drift lock]
    set kvco {}
    foreach value [dict values [dict get $drift kvco]] {
        lappend kvco [expr {$value / 1e6}]
    }
    set starts {}
    foreach start [dict get $drift starts] {
        lappend starts [format "%.3f V from %.3f V at %s C" [lindex $start 2] [lindex $start 0] [lindex $start 1]]
    }

    puts "searched_code = $searched"
    puts "code = $code"
    puts [format "vmid_v = %.4f" $vmid]
    puts [format "f_vmid_ghz = %.4f" [expr {[lindex $freqs $code] / 1e9}]]
    foreach temp $temps {
        puts [format "vctrl_4g_%s_v = %.4f" [string map {- m} $temp] [dict get $lock $temp]]
    }
    puts [format "vctrl_shift_v = %.4f" [expr {[dict get $lock 125] - [dict get $lock -40]}]]
    puts [format "vctrl_min_v = %.4f" [dict get $drift vmin]]
    puts [format "vctrl_max_v = %.4f" [dict get $drift vmax]]
    puts [format "kvco_lock_min_mhz_v = %.1f" [tcl::mathfunc::min {*}$kvco]]
    puts [format "kvco_lock_max_mhz_v = %.1f" [tcl::mathfunc::max {*}$kvco]]
    puts [format "start_low_v = %.4f" [lindex $edges 0]]
    puts [format "start_high_v = %.4f" [lindex $edges 1]]
    set curveSwings [concat {*}[dict values $swings]]
    puts [format "swing_search_min_v = %.3f" [tcl::mathfunc::min {*}$searchSwings]]
    puts [format "swing_search_max_v = %.3f" [tcl::mathfunc::max {*}$searchSwings]]
    puts [format "swing_curve_min_v = %.3f" [tcl::mathfunc::min {*}$curveSwings]]
    puts [format "swing_curve_max_v = %.3f" [tcl::mathfunc::max {*}$curveSwings]]
    puts [format "prerun_step_max_v = %.4f" [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step)}}]]]
    puts [format "wall_search_s = %.0f" $wallSearch]
    puts [format "wall_curves_s = %.0f" $wallCurves]
    puts stderr "drift: vctrl for the held frequency: [join $starts {; }]"
    foreach temp $temps {
        puts stderr "drift: swing at $temp C by vctrl: [lmap peak [dict get $swings $temp] {format %.3f $peak}]"
    }
    if {[llength $unsettled] > 0} {
        error "drift: [join $unsettled {; }]"
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
