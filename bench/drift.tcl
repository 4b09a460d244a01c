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

# f(code) at vmid, with vctrl held by the preset gate, swept in Gray order as in the tune bench
proc search_sweep {dir} {
    lassign [osc_sweep::schedule [osc_sweep::gray_order 5] 6e-9 {2e-9 3e-9 6e-9 16e-9 32e-9} 1.5e-9] \
        tstop rows
    set opts [dict create title "drift: band codes at vmid, $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C" \
        copies {{mid preset}} rows $rows tstop $tstop temps {} file search \
        vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]]
    set wall [loop::simulate [osc_sweep::deck $opts] search]

    set data [measure::read_columns [file join $dir search.txt] {time vd_mid vctrl_mid}]
    set times [dict get $data time]
    set freqs [lrepeat 32 {}]
    foreach row $rows {
        lassign $row code t1 t2
        lset freqs $code [lindex [osc_sweep::running_frequency $times [dict get $data vd_mid] $t1 $t2 0.2] 0]
    }
    set vmid [measure::mean $times [dict get $data vctrl_mid] [expr {$tstop - 4e-9}] $tstop]
    return [list $freqs $vmid $wall]
}

# f(vctrl) of one band at each temperature: one oscillator at each vctrl, settled from the
# operating point, so no vctrl step has to settle inside the run
proc band_curves {dir code} {
    global temps curve_vctrl
    set copies {}
    set names {}
    foreach v $curve_vctrl {
        set name v[string map {. p} $v]
        lappend copies [list $name $v]
        lappend names $name
    }
    set opts [dict create title "drift: band $code at five vctrl, $::env(SIGNOFF_CORNER)" \
        copies $copies code $code tstop 8e-9 temps $temps file curve$code \
        vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]]
    set wall [loop::simulate [osc_sweep::deck $opts] curve$code]

    set curves [dict create]
    foreach temp $temps {
        set columns {time}
        foreach name $names {lappend columns vd_$name}
        set data [measure::read_columns [file join $dir curve${code}_$temp.txt] $columns]
        set fs {}
        foreach name $names {
            lappend fs [lindex [osc_sweep::running_frequency [dict get $data time] [dict get $data vd_$name] 5e-9 8e-9 0.2] 0]
        }
        dict set curves $temp $fs
    }
    return [list $curves $wall]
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
    lassign [search_sweep $dir] freqs vmid wallSearch
    set band::vmid $vmid
    lassign [band::search $freqs] searched fail
    if {$fail} {
        error "drift: no band reaches 4.0 GHz at vmid [format %.3f $vmid] V (calibration fails)"
    }
    lassign [band_curves $dir $searched] curves wallCurves
    lassign [osc_sweep::vctrl_for $curve_vctrl [dict get $curves $tKey] 4.0e9] vFirst
    lassign [band::window_step $searched $vFirst] code fail
    if {$fail} {
        error "drift: the window step leaves the bank from band $searched"
    }
    if {$code != $searched} {
        lassign [band_curves $dir $code] curves wallStep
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
    puts [format "wall_search_s = %.0f" $wallSearch]
    puts [format "wall_curves_s = %.0f" $wallCurves]
    puts stderr "drift: vctrl for the held frequency: [join $starts {; }]"
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
