#!/usr/bin/env tclsh
# osc_stress: terminal voltages of the tank's FETs from start-up to settled

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts osc_sweep.tcl]
source [file join $here .. scripts stress.tcl]

# Code 0 has every bank switch off and the highest tank impedance, code 31 every switch on
# with its gate at vdd. vctrl 0.35 V puts the varactor wells lowest under their gates.
set cases {{0 0.35} {31 0.35}}
set enable 2e-9
set tstop 800e-9
# the AAC counts as settled when vint moves less than this over the last 100 ns
set settled_vint 5e-3

# instances of the deck and the nets on their ports
set instances {
    xbank bank {tp tn b0 b1 b2 b3 b4 vdd_osc 0}
    xcore vco_core {vdd_osc tp tn vtail en}
    xvar varactor {tp tn vctrl vbv}
}

# loaded oscillator from enable, the AAC from its reset state as in the top
proc stress_deck {title code vctrl control saves name} {
    global enable tstop
    set vdd $::env(SIGNOFF_VDD)
    set lines [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__conb_1}] ""]
    lappend lines "* supplies: oscillator, its load, bias and drivers" \
        "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_ctl vdd_ctl 0 $vdd" "" \
        "xtie 0 0 vdd_ctl vdd_ctl hi lo sky130_fd_sc_hd__conb_1" \
        "xbias vdd_ctl 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xpump_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16" ""

    lappend lines "* band code $code, enable and hold through kit inverters"
    for {set bit 0} {$bit < 5} {incr bit} {
        set in [expr {($code >> $bit) & 1 ? "lo" : "hi"}]
        lappend lines "xi_b$bit $in 0 0 vdd_ctl vdd_ctl b$bit sky130_fd_sc_hd__inv_1"
    }
    lappend lines "ven_in en_in 0 pwl(0 $vdd $enable $vdd [expr {$enable + 100e-12}] 0)" \
        "xi_en en_in 0 0 vdd_ctl vdd_ctl en sky130_fd_sc_hd__inv_1" \
        "xi_hold hi 0 0 vdd_ctl vdd_ctl hold sky130_fd_sc_hd__inv_1" \
        "vctl vctrl 0 $vctrl" ""

    lappend lines "* tank, AAC and load as in the top" \
        "xcoil tp tn 0 coil" \
        "xcore vdd_osc tp tn vtail en vco_core" \
        "xvar tp tn vctrl vbv varactor" \
        "xbank tp tn b0 b1 b2 b3 b4 vdd_osc 0 bank" \
        "xaac vdd_osc 0 tp tn vref en hold vtail aac" \
        "xbuf vdd_load 0 tp tn vbn vcm clkp clkn vco_buf" \
        "xdiv vdd_load 0 clkn clkp vbn lo d2p d2n cml_div2" \
        "cw_tp tp 0 4f" "cw_tn tn 0 4f" "cw_vtail vtail 0 5f" \
        "c_clkp clkp 0 50f" "c_clkn clkn 0 50f" "c_d2p d2p 0 25f" "c_d2n d2n 0 25f" \
        "ikick 0 tp pwl(0 0 [expr {$enable + 0.2e-9}] 0 [expr {$enable + 0.25e-9}] 100u [expr {$enable + 0.5e-9}] 100u [expr {$enable + 0.55e-9}] 0)" ""

    set late [expr {$tstop - 10e-9}]
    set before [expr {$tstop - 100e-9}]
    lappend lines ".options method=trap klu" ".control" "set num_threads=1" \
        "save [join [lsort -unique [concat $saves v(tp) v(tn) v(xaac.vint)]] { }]" \
        "tran 5p $tstop 0 5p" \
        "let vd = v(tp) - v(tn)" \
        "meas tran peak_pos max vd" "meas tran peak_neg min vd" \
        "let peak_near = 0.99 * max(peak_pos, -peak_neg)" "let vd_abs = abs(vd)" \
        "meas tran peak_time when vd_abs=\$&peak_near rise=1" \
        "meas tran late_pos max vd from=$late to=$tstop" "meas tran late_neg min vd from=$late to=$tstop" \
        "meas tran vint_end find v(xaac.vint) at=$tstop" "meas tran vint_before find v(xaac.vint) at=$before" \
        "echo startup \$&peak_pos \$&peak_neg \$&peak_time \$&late_pos \$&late_neg \$&vint_before \$&vint_end" \
        {*}$control "quit" ".endc" ".end"
    return [join $lines \n]
}

proc main {} {
    global cases instances settled_vint tstop
    set where "$::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C"
    if {[info exists ::env(SIGNOFF_CODE)] && $::env(SIGNOFF_CODE) ne ""} {
        set vctrl [expr {[info exists ::env(SIGNOFF_VCTRL)] ? $::env(SIGNOFF_VCTRL) : 0.35}]
        set cases [list [list [expr {int(round($::env(SIGNOFF_CODE)))}] $vctrl]]
    }
    set f [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $f]
    close $f

    # the settled figures cover the last 100 ns
    set window [list [expr {$tstop - 100e-9}] $tstop]
    set control {}
    set saves {}
    set labels {}
    foreach {instance cell connections} $instances {
        lassign [stress::devices $netlist $cell] ports devices
        lassign [stress::control $instance $ports $connections $devices] lines nodes
        lappend control {*}$lines
        lassign [stress::control $instance $ports $connections $devices $window settled] lines -
        lappend control {*}$lines
        lappend saves {*}$nodes
        foreach device $devices {
            lappend labels $instance.[lindex $device 0]
        }
    }

    set worst [dict create]
    set late [dict create]
    set peak 0.0
    set wall 0.0
    foreach case $cases {
        lassign $case code vctrl
        set name stress_c$code
        set deck [stress_deck "osc_stress: band $code, vctrl $vctrl V, from enable, $where" \
            $code $vctrl $control $saves $name]
        set run [spice::simulate $deck $name]
        set wall [expr {$wall + [dict get $run wall]}]
        set log [dict get $run log]
        lassign [stress::startup $log] casePeak peakTime settled vintMove
        if {abs($vintMove) > $settled_vint} {
            error [format "osc_stress: band %d: vint still moves %.1f mV over the last 100 ns, not settled" $code [expr {$vintMove * 1e3}]]
        }
        set message [osc_sweep::check_swing $settled "band $code at the end of the run"]
        if {$message ne ""} {
            error "osc_stress: $message"
        }
        puts [format "c%d_startup_peak_v = %.3f" $code $casePeak]
        puts [format "c%d_startup_peak_ns = %.1f" $code [expr {$peakTime * 1e9}]]
        puts [format "c%d_settled_swing_v = %.3f" $code $settled]
        set peak [expr {max($peak, $casePeak)}]
        set worst [stress::worst $worst [stress::parse $log $labels]]
        set late [stress::worst $late [stress::parse $log $labels settled]]
    }

    puts [format "startup_peak_v = %.3f" $peak]
    set out [open [file join $::env(SIGNOFF_DIR) stress_table.txt] w]
    puts $out "device run vgs_v vgd_v vds_v vgb_v jfwd_v"
    foreach label $labels {
        set name [string map {. _} $label]
        foreach kind {vgs vgd vds vgb} {
            puts [format "%s_%s_v = %.3f" $name $kind [dict get $worst $label $kind]]
        }
        foreach kind {vgs vgd vds vgb} {
            puts [format "%s_%s_settled_v = %.3f" $name $kind [dict get $late $label $kind]]
        }
        foreach {run figures} [list whole $worst settled $late] {
            puts $out [format "%s %s %.3f %.3f %.3f %.3f %.3f" $label $run \
                {*}[lmap kind {vgs vgd vds vgb jfwd} {dict get $figures $label $kind}]]
        }
    }
    close $out

    # junctions, worst of each cell; negative means never forward-biased
    foreach {instance cell connections} $instances {
        foreach {run figures} [list "" $worst _settled $late] {
            set most -Inf
            foreach label $labels {
                if {[string match $instance.* $label]} {
                    set most [expr {max($most, [dict get $figures $label jfwd])}]
                }
            }
            puts [format "%s_junction_forward%s_max_v = %.3f" $instance $run $most]
        }
    }

    foreach {run figures} [list whole $worst settled $late] {
        set over [stress::over $figures]
        puts "over_rating_${run}_count = [llength $over]"
        foreach item $over {
            puts stderr [format "osc_stress: %s %s %.3f V (%s run), above the 1.95 V rating" {*}$item $run]
        }
    }
    puts [format "wall_s = %.0f" $wall]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
