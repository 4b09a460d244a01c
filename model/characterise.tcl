#!/usr/bin/env tclsh
# characterise: block benches at the corner, loop fit and model (bench model), model against transistors (bench agree)

set here [file dirname [file normalize [info script]]]
source [file join $here kvco.tcl]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spice.tcl]
source [file join $here .. scripts pump_lock.tcl]

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target 4.0e9
    variable vlow 0.35
    variable vhigh 1.35
    variable vmid 0.85

    # Pump in lock: fb's skew a period, after one period at the centre for the detector's
    # first edge. ref and fb come through equal kit inverters, as in the loop benches that the
    # model stands for. The detector's offset still follows the edge's shape by up to 31 ps
    # (ss -40 C), and a 50 Ohm ref with 50 ps edges put the model's cold start 88 ps off
    # there. The centre puts fb within about 15 ps of the detector's balance point. The offset
    # and the gains come from the skews as read at the detector's inputs, so the centre need
    # only be near. The gains take the centre and the +-0.2 and +-0.4 ns periods, and the
    # offset the two neighbours across the balance point, which the +-50 ps periods bracket.
    variable lock_volts {0.35 0.85 1.35}
    variable lock_centre 0.0
    variable lock_settle 1
    variable lock_skews {0 0 50e-12 -50e-12 0.2e-9 -0.2e-9 0.4e-9 -0.4e-9}
    variable lock_near 50e-12
    variable lock_first 10e-9
    variable lock_lead 2e-9
    variable lock_step {10e-12 20e-12}

    # The vctrl step's charge reads within this share of its own end value over the hold
    # when it has no slow branch; the tank's ripple left 0.7 % (tt -40 C, extracted varactor).
    variable settled_spread 0.02
    variable drift_spread 0.10

    # AAC integrator at the start of the tuning run, near where it settled in this bench at
    # each corner and temperature end. At ss, -40 C the core does not start with 0.47 V.
    variable aac_start {
        tt {-40 0.42 27 0.50 125 0.60}
        ss {-40 0.30 27 0.45 125 0.50}
        ff {-40 0.57 27 0.62 125 0.72}
    }

    # Tuning lag of the loaded oscillator, AAC free, from the osc_step bench (extracted bank
    # and varactor) at tt 27 C, ss 125 C and ff -40 C: {vctrl {share tau ...}} at each point,
    # the shares of the final frequency step that arrive through first-order lags. Only modes
    # slower than the bench's 4 ns fast window are kept, so tt 0.35 V has none. The ff row
    # comes from a later run of the bench (commit 68d021e), the first at ff with 1.35 V.
    variable tuning_lag {
        tt {0.35 {0.0 4e-9} 0.85 {0.0235 30.6e-9} 1.35 {0.0259 47.0e-9}}
        ss {0.35 {0.0364 17.1e-9} 0.85 {0.0230 34.4e-9} 1.35 {0.0319 37.2e-9}}
        ff {0.35 {-0.0263 58.3e-9} 0.85 {0.0266 64.5e-9} 1.35 {0.0258 40.8e-9}}
    }
}

# Tuning lag at the corner from the measured point nearest vctrl, as {share tau ...}
proc characterise::tuning_lag {corner vctrl} {
    variable tuning_lag
    if {![dict exists $tuning_lag $corner]} {
        error "characterise: no tuning lag for corner $corner"
    }
    set best {}
    foreach {v lag} [dict get $tuning_lag $corner] {
        if {[llength $lag] == 0 || [llength $lag] % 2} {
            error "characterise: tuning lag \"$lag\" at $corner, $v V is not in share and tau pairs"
        }
        foreach {share tau} $lag {
            if {![string is double -strict $share] || ![string is double -strict $tau] || !($tau > 0)} {
                error "characterise: tuning lag \"$lag\" at $corner, $v V needs numbers and tau > 0"
            }
        }
        if {$best eq "" || abs($v - $vctrl) < abs([lindex $best 0] - $vctrl)} {
            set best [list $v $lag]
        }
    }
    return [lindex $best 1]
}

proc characterise::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "characterise: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# batch run through spice::simulate; a "failed" line voids it as well, for the decks' meas lines
proc characterise::simulate {text name} {
    set run [spice::simulate $text $name]
    set log [file join [env SIGNOFF_DIR] $name.log]
    foreach line [split [dict get $run log] \n] {
        if {[regexp {failed} $line]} {
            error "characterise: ngspice reported '$line' in $log"
        }
    }
    puts stderr [format "characterise: %s took %.0f s" $name [dict get $run wall]]
    return [dict get $run log]
}

# "name = value" lines that a deck echoed
proc characterise::echoed {log names} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "characterise: the log has no \"$name = \" line"
        }
        set value [dict get $result $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "characterise: $name = $value is not a number"
        }
    }
    return $result
}

# piecewise-linear source through a list of {time value} steps with 100 ps edges
proc characterise::steps_pwl {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {t value} $changes {
        lappend points [format %.4g $t] $level [format %.4g [expr {$t + 100e-12}]] $value
        set level $value
    }
    return "pwl([join $points { }])"
}

# Oscillator with its bias block, buffer and first divider as load, stepped through
# segments of {code vctrl dwell}. The tank waveform, vctrl and the vctrl current are written.
proc characterise::oscillator_deck {title segments vint} {
    set vdd [env SIGNOFF_VDD]
    set t 0.0
    set vctrlChanges {}
    set bitChanges [lrepeat 5 {}]
    lassign [lindex $segments 0] code0 vctrl0
    foreach segment [lrange $segments 1 end] previous [lrange $segments 0 end-1] {
        set t [expr {$t + [lindex $previous 2]}]
        lassign $segment code vctrl
        if {$vctrl != [lindex $previous 1]} {
            lappend vctrlChanges $t $vctrl
        }
        for {set bit 0} {$bit < 5} {incr bit} {
            set now [expr {($code >> $bit) & 1}]
            if {$now != ((([lindex $previous 0]) >> $bit) & 1)} {
                lset bitChanges $bit [concat [lindex $bitChanges $bit] [list $t [expr {$now ? 0 : $vdd}]]]
            }
        }
    }
    set tstop [expr {$t + [lindex $segments end 2]}]

    set lines [list "* $title" ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2}] ""]

    lappend lines "* supplies, oscillator apart from its load and the bias" \
        "vsup_osc vdd_osc 0 $vdd" "vsup_load vdd_load 0 $vdd" "vsup_ctl vdd_ctl 0 $vdd" ""

    lappend lines "* bias block, with the pump's reference diode on iref" \
        "ven en_in 0 0" "xi_en en_in 0 0 vdd_ctl vdd_ctl en sky130_fd_sc_hd__inv_2" \
        "xbias vdd_ctl 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xmref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16" ""

    lappend lines "* tuning voltage and band code; the bits go through kit inverters" \
        "vctl vctrl 0 [steps_pwl $vctrl0 $vctrlChanges]"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code0 >> $bit) & 1) ? 0 : $vdd}]
        lappend lines "vb$bit b${bit}_in 0 [steps_pwl $level [lindex $bitChanges $bit]]" \
            "xi_b$bit b${bit}_in 0 0 vdd_ctl vdd_ctl b$bit sky130_fd_sc_hd__inv_2"
    }
    lappend lines "vhold hold_in 0 $vdd" "xi_hold hold_in 0 0 vdd_ctl vdd_ctl hold sky130_fd_sc_hd__inv_2" \
        "vrst rst_in 0 $vdd" "xi_rst rst_in 0 0 vdd_ctl vdd_ctl rst sky130_fd_sc_hd__inv_2" ""

    lappend lines "* tank and oscillator" \
        "xcoil tp tn 0 coil" \
        "xcore vdd_osc tp tn vtail en vco_core" \
        "xvar tp tn vctrl vbv varactor" \
        "xbank tp tn b0 b1 b2 b3 b4 vdd_osc 0 bank" \
        "xaac vdd_osc 0 tp tn vref en hold vtail aac" ""

    # without these the fit ran 5.8 MHz fast against the loop benches' sweep (tt)
    lappend lines "* the top's wire loads" "ctp tp 0 4f" "ctn tn 0 4f" "cvtail vtail 0 5f" ""

    lappend lines "* load: buffer, first divider, clk4g pads" \
        "xbuf vdd_load 0 tp tn vbn vcm clkp clkn vco_buf" "c_clkp clkp 0 50f" "c_clkn clkn 0 50f" \
        "xdiv vdd_load 0 clkp clkn vbn rst d2p d2n cml_div2" "c_d2p d2p 0 20f" "c_d2n d2n 0 20f" ""

    # The AAC starts near its settled state rather than from reset, which saves about
    # 0.4 us of start-up; the kick starts the oscillation.
    lappend lines "* start" ".ic v(xaac.vint)=$vint" \
        "ikick 0 tp pwl(0 0 0.2n 0 0.25n 100u 0.5n 100u 0.55n 0)" ""

    # Keeping only the written vectors took 10 % off the tuning run with an identical
    # output (tt 125 C), because every node at every 5 ps step was kept before.
    lappend lines ".option method=trap klu" ".save v(tp) v(tn) v(vctrl) i(vctl) v(xaac.vint)" \
        ".tran 5p [format %.4g $tstop] 0 5p" \
        ".control" "set num_threads=1" "run" "let vd = v(tp) - v(tn)" "let ictl = i(vctl)" \
        "let vint = v(xaac.vint)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata tuning.txt vd v(vctrl) ictl vint" ".endc" ".end"
    return [join $lines \n]
}

# Tuning run: the sweep of vctrl on one band gives the varactor's share of 1/f^2, the single
# bits at vmid give the bank's, and a 50 mV step held 60 ns gives the varactor's capacitance
# on vctrl. No code changes during that hold, since the swing settling after a bank step moves
# charge through the varactor wells. Each segment is {code vctrl dwell}.
proc characterise::tuning_plan {} {
    variable vmid
    set sweepCode 16
    set plan [list [list $sweepCode 0.80 40e-9] [list $sweepCode $vmid 60e-9]]
    foreach code {0 1 2 4 8} {
        lappend plan [list $code $vmid [expr {$code == 0 ? 20e-9 : 12e-9}]]
    }
    lappend plan [list $sweepCode 0.35 30e-9]
    foreach v {0.475 0.6 0.725 0.85 0.975 1.1 1.225 1.35} {
        lappend plan [list $sweepCode $v 12e-9]
    }
    return $plan
}

# AAC start for the corner at the nearest listed temperature
proc characterise::aac_start {corner temp} {
    variable aac_start
    if {![dict exists $aac_start $corner]} {
        error "characterise: no AAC start for corner $corner"
    }
    set best {}
    foreach {t v} [dict get $aac_start $corner] {
        if {$best eq "" || abs($t - $temp) < abs([lindex $best 0] - $temp)} {
            set best [list $t $v]
        }
    }
    return [lindex $best 1]
}

# rising tank edges, and segment start times
proc characterise::tuning_read {file plan} {
    set data [measure::read_columns $file {time vd v(vctrl) ictl vint}]
    set times [dict get $data time]
    dict set data edges [measure::crossings $times [dict get $data vd] 0 rise]
    set starts {}
    set t 0.0
    foreach segment $plan {
        lappend starts $t
        set t [expr {$t + [lindex $segment 2]}]
    }
    dict set data starts $starts

    # the tank must swing by the end of the first segment, or every frequency is noise
    set end [lindex $starts 1]
    set peak 0.0
    foreach t $times v [dict get $data vd] {
        if {$t >= $end - 4e-9 && $t <= $end} {
            set peak [expr {max($peak, abs($v))}]
        }
    }
    if {$peak < 0.3} {
        error [format "characterise: the tank swings %.3f V at %.0f ns; the oscillator has not started" $peak [expr {$end * 1e9}]]
    }
    return $data
}

# frequency over the last 4 ns of a segment
proc characterise::segment_frequency {data plan index} {
    set end [expr {[lindex [dict get $data starts] $index] + [lindex $plan $index 2]}]
    return [kvco::frequency [dict get $data edges] [expr {$end - 4e-9}] $end]
}

# mean current out of the vctrl source over whole tank cycles inside [t1, t2]
proc characterise::vctrl_current {data t1 t2} {
    set edges [dict get $data edges]
    set first {}
    set last {}
    foreach edge $edges {
        if {$edge >= $t1 && $first eq ""} {
            set first $edge
        }
        if {$edge <= $t2} {
            set last $edge
        }
    }
    if {$first eq "" || $last eq "" || $last <= $first} {
        error "characterise: no whole tank cycle between $t1 and $t2"
    }
    return [list [measure::mean [dict get $data time] [dict get $data ictl] $first $last] $first $last]
}

# Varactor load on vctrl from the charge of one step, as a fast capacitance and a slow one
# behind a resistor: Q(t)/dv = cfast + cslow (1 - exp(-t/tau)), from the charge after a
# third, two thirds and all of the hold. The window opens on the last tank edge before the
# step, so the fast charge of the step's own edge is inside it. Where the three charges
# agree within settled_spread of the last, the step has settled inside the first third
# (gate resistors of a few ns) and the load is one capacitance, their mean. cslow is then 0
# behind 1 Ohm, an empty branch, because the tank's ripple on the charge would make a
# slow branch out of noise.
proc characterise::vctrl_load {data stepAt hold dv leak} {
    variable settled_spread
    variable drift_spread
    set charges {}
    set times {}
    foreach share {1 2 3} {
        lassign [vctrl_current $data [expr {$stepAt - 0.26e-9}] [expr {$stepAt + $share * $hold / 3}]] current first last
        lappend charges [expr {-($current - $leak) * ($last - $first) / $dv}]
        lappend times [expr {$last - $stepAt}]
    }
    lassign $charges q1 q2 q3
    lassign $times t1 t2 t3
    if {$q1 <= 0 || $q3 <= 0} {
        error "characterise: the vctrl step draws no charge ($charges F)"
    }

    # one capacitance
    set spread [expr {max($q1, $q2, $q3) - min($q1, $q2, $q3)}]
    if {$spread <= $settled_spread * $q3} {
        return [list [expr {($q1 + $q2 + $q3) / 3.0}] 0.0 1.0]
    }

    # a fast and a slow branch
    set ratio [expr {($q2 - $q1) == 0 ? 0 : ($q3 - $q2) / ($q2 - $q1)}]
    if {$ratio <= 0 || $ratio >= 1} {
        # Charge that drifts after the first third without a branch's shape is not the step's
        # own: the gates return within some 4 ns. At ff -40 C the charge fell 5 % over the
        # hold as the AAC moved, and at tt it rose in a straight line, a change of leakage.
        if {$spread <= $drift_spread * $q1} {
            puts stderr [format "characterise: the vctrl step's charge drifts %.1f %% after its first third, load taken from it ($charges F)" \
                [expr {100.0 * $spread / $q1}]]
            return [list $q1 0.0 1.0]
        }
        error "characterise: the vctrl step's charge settles neither at once nor like one slow branch ($charges F)"
    }
    set tau [expr {-($t3 - $t2) / log($ratio)}]
    set cslow [expr {($q2 - $q1) / (exp(-$t1 / $tau) - exp(-$t2 / $tau))}]
    set cfast [expr {$q1 - $cslow * (1 - exp(-$t1 / $tau))}]
    if {$cfast <= 0 || $cslow <= 0} {
        error "characterise: the vctrl step's charge gives cfast $cfast F and cslow $cslow F"
    }
    return [list $cfast $cslow [expr {$tau / $cslow}]]
}

# 1/f^2 = a(code) + b(vctrl): the bank and the varactor add their capacitance
proc characterise::tuning_fit {data plan} {
    variable vmid
    set starts [dict get $data starts]

    # bank at vmid, from the single bits
    set inverse [dict create]
    for {set index 1} {$index <= 6} {incr index} {
        set code [lindex $plan $index 0]
        dict set inverse $code [expr {1.0 / [segment_frequency $data $plan $index] ** 2}]
    }
    set a0 [dict get $inverse 0]
    set bits {}
    foreach code {1 2 4 8 16} {
        lappend bits [expr {[dict get $inverse $code] - $a0}]
    }
    foreach step $bits {
        if {$step <= 0} {
            error "characterise: a bank bit raised the frequency (steps in 1/f^2: $bits)"
        }
    }

    # varactor, from the sweep on one band, referred to its own value at vmid
    set volts {}
    set freqs {}
    for {set index 7} {$index < [llength $plan]} {incr index} {
        lappend volts [lindex $plan $index 1]
        lappend freqs [segment_frequency $data $plan $index]
    }
    set sweepCode [lindex $plan 7 0]
    set centre [lsearch -real $volts $vmid]
    if {$centre < 0} {
        error "characterise: the sweep has no point at $vmid V"
    }
    set share {}
    foreach f $freqs {
        lappend share [expr {1.0 / $f ** 2 - 1.0 / [lindex $freqs $centre] ** 2}]
    }

    # load on vctrl: the 50 mV step's charge over its hold, less the leakage
    set stepAt [lindex $starts 1]
    lassign [vctrl_current $data [expr {$stepAt - 10e-9}] $stepAt] leak
    set dv [expr {[lindex $plan 1 1] - [lindex $plan 0 1]}]
    lassign [vctrl_load $data $stepAt [lindex $plan 1 2] $dv $leak] cvar cslow rslow

    set vint [measure::value_at [dict get $data time] [dict get $data vint] [lindex [dict get $data time] end]]
    return [dict create a0 $a0 bits $bits volts $volts share $share sweep_code $sweepCode \
        sweep_freqs $freqs cvar $cvar cslow $cslow rslow $rslow leak $leak vint $vint]
}

# a(code) from the single bits
proc characterise::bank_term {fit code} {
    set a [dict get $fit a0]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            set a [expr {$a + [lindex [dict get $fit bits] $bit]}]
        }
    }
    return $a
}

proc characterise::band_curve {fit code} {
    set a [bank_term $fit $code]
    set freqs {}
    foreach b [dict get $fit share] {
        lappend freqs [expr {1.0 / sqrt($a + $b)}]
    }
    return $freqs
}

# every band that makes the target inside the window: {code vlock kvco}
proc characterise::lock_points {fit} {
    variable target
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        set point [kvco::lock_point [dict get $fit volts] [band_curve $fit $code] $target]
        if {$point ne ""} {
            lappend result [list $code {*}$point]
        }
    }
    return $result
}

# ref and fb pwl points for kit inverters (so inverted), one 8 ns period a lead of fb
proc characterise::edge_pwl {leads} {
    set vdd [env SIGNOFF_VDD]
    set ref {}
    set fb {}
    set k 0
    foreach lead $leads {
        set t [expr {2e-9 + $k * 8e-9}]
        foreach {wave shift} [list ref 0 fb $lead] {
            set rise [expr {$t + $shift}]
            set fall [expr {$rise + 4e-9}]
            lappend $wave [format %.6g [expr {$rise - 50e-12}]] $vdd [format %.6g [expr {$rise + 50e-12}]] 0 \
                [format %.6g [expr {$fall - 50e-12}]] 0 [format %.6g [expr {$fall + 50e-12}]] $vdd
        }
        incr k
    }
    return [list $ref $fb]
}

# supplies, bias block and the two clock drivers of the pump decks
proc characterise::detector_head {title leads} {
    set vdd [env SIGNOFF_VDD]
    lassign [edge_pwl $leads] ref fb
    return [list "* $title" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2}] "" \
        "vdd vdd 0 $vdd" "vbench vbench 0 $vdd" "" \
        "* bias block, enabled through a kit inverter" \
        "ven en_in 0 0" "xi_en en_in 0 0 vbench vbench en sky130_fd_sc_hd__inv_2" \
        "xbias vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] "" \
        "* reference and feedback, inverted sources through kit inverters" \
        "vrefin refin 0 pwl(0 $vdd [join $ref { }])" \
        "vfbin fbin 0 pwl(0 $vdd [join $fb { }])" \
        "xiref refin 0 0 vbench vbench ref sky130_fd_sc_hd__inv_2" \
        "xifb fbin 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2" ""]
}

# Kit cells of the netlist from their extractions in build/kitcells (make kitcells), as the
# lockwin bench takes them. They come ahead of the netlist, because ngspice keeps the first of
# two equal .subckt names. Cells that only other blocks use stay the kit's own.
proc characterise::extracted_cells {} {
    variable root
    set f [open [env SIGNOFF_NETLIST]]
    set text [read $f]
    close $f
    if {![regexp {\n\.subckt lockwin .*?\n\.ends} $text window]} {
        error "characterise: the netlist has no lockwin"
    }
    set needed [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $window]]
    set lines {}
    foreach name [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]] {
        set path [file join $root build kitcells $name.spice]
        if {[file isfile $path]} {
            lappend lines ".include $path"
        } elseif {$name in $needed} {
            error "characterise: no extraction of $name in build/kitcells (make kitcells)"
        }
    }
    return $lines
}

# fb source for a kit inverter: a 50 ps falling edge at each time, high again 4 ns later
proc characterise::inverted_clock {vdd times} {
    set points [list 0 $vdd]
    foreach t $times {
        lappend points [format %.6g [expr {$t - 25e-12}]] $vdd [format %.6g [expr {$t + 25e-12}]] 0 \
            [format %.6g [expr {$t + 4e-9 - 25e-12}]] 0 [format %.6g [expr {$t + 4e-9 + 25e-12}]] $vdd
    }
    return "pwl([join $points { }])"
}

# Detector, pump, filter, preset, bias, lock window and window comparator wired as in
# ip/pll4g.spice, with its wire loads and the varactor wells on vctrl. vcp is on the filter
# alone, starting at vc with vctrl and C1. ref and fb come from kit inverters, fb at the lock
# skews. The detector is held reset until after the first ref edge, because a
# flip-flop state from the operating point would pump a long first pulse.
proc characterise::pump_lock_deck {vc {step {}}} {
    variable lock_centre
    variable lock_skews
    variable lock_first
    variable lock_lead
    variable lock_step
    set vdd [env SIGNOFF_VDD]
    set period 8e-9
    if {$step eq ""} {
        set step $lock_step
    }
    lassign $step tstep maxstep
    set count [llength $lock_skews]
    set tstop [expr {$lock_first + ($count - 1) * $period + $period - $lock_lead + 0.5e-9}]
    set fbTimes [list [expr {$lock_first - $period + $lock_centre}]]
    set k 0
    foreach skew $lock_skews {
        lappend fbTimes [expr {$lock_first + $k * $period + $lock_centre + $skew}]
        incr k
    }
    set key [string map {. p} $vc]

    set lines [list "* pump in lock at vcp $vc, [env SIGNOFF_CORNER]" {*}[extracted_cells] \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__clkbuf_2}] "" \
        "vdd vdd 0 $vdd" "vbench vbench 0 $vdd" \
        "vhiin hiin 0 0" "xhi hiin 0 0 vbench vbench hi sky130_fd_sc_hd__inv_2" \
        "xlo hi 0 0 vbench vbench lo sky130_fd_sc_hd__inv_2" \
        "vrunin runin 0 pwl(0 $vdd 1n $vdd 1.1n 0)" \
        "xrun runin 0 0 vbench vbench run sky130_fd_sc_hd__inv_2" \
        "vpfdin pfdin 0 pwl(0 $vdd 6n $vdd 6.1n 0)" \
        "xpfden pfdin 0 0 vbench vbench pfd_en sky130_fd_sc_hd__inv_2" "" \
        "* reference through a kit inverter, as the loop benches drive it" \
        "vrefin refin 0 pulse($vdd 0 [format %.6g [expr {$lock_first - $period - 25e-12}]] 50p 50p [format %.6g [expr {$period / 2 - 50e-12}]] [format %.6g $period])" \
        "xref refin 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2" \
        "xrefc ref_clk 0 0 vdd vdd refc sky130_fd_sc_hd__clkbuf_2" \
        "xtctl vdd 0 refc hi clk_ctl clk_ctlb tspc_div2" \
        "xrst vdd 0 refc run div_run restart" \
        "xrsti div_run 0 0 vdd vdd div_rst sky130_fd_sc_hd__inv_1" "" \
        "* feedback at the skews, with the fb/2 stage" \
        "vfbin fbin 0 [inverted_clock $vdd $fbTimes]" \
        "xfb fbin 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2" \
        "xfbc fb 0 0 vdd vdd fbc sky130_fd_sc_hd__clkbuf_2" \
        "xt4 vdd 0 fbc div_run fb2 fb2b tspc_div2" "" \
        "* bias, detector, pump, filter, preset off, varactor wells, windows" \
        "xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xpfd vdd 0 ref_clk fb pfd_en up upb dn dnb pfd" \
        "xcp vdd 0 up upb dn dnb iref hi vcp_out cp" \
        "vprobe vcp_out vcp 0" \
        "xlpf vcp vctrl 0 lpf" \
        "xpre vdd 0 vctrl vmid lo preset" \
        "xvar 0 0 vctrl vbv varactor" \
        "xlockwin vdd 0 up dn ref_clk fb late lockwin" \
        "xvwin vdd 0 vctrl clk_ctl lo vwin_hi vwin_lo window_high window_low vwin" "" \
        "* wire loads of the top" \
        "cw_vctrl vctrl 0 15f" "cw_vcp vcp 0 10f" "cw_ref ref_clk 0 10f" "cw_fb fb 0 10f" \
        "cw_up up 0 3f" "cw_dn dn 0 3f" "cw_upb upb 0 3f" "cw_dnb dnb 0 3f" "cw_iref iref 0 20f" \
        "cw_late late 0 5f" "cw_vwin_hi vwin_hi 0 20f" "cw_vwin_lo vwin_lo 0 20f" "" \
        ".ic v(vcp)=$vc v(vctrl)=$vc v(xlpf.zr)=$vc" \
        ".options method=trap klu" ".tran $tstep [format %.6g $tstop] 0 $maxstep" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(ref_clk) v(fb) v(up) v(dn) v(vctrl) v(vcp) i(vprobe)" "run" \
        "let ref = v(ref_clk)" "let fb = v(fb)" "let up = v(up)" "let dn = v(dn)" \
        "let vctrl = v(vctrl)" "let icp = i(vprobe)" \
        "let vcpv = v(vcp)" "wrdata pump_lock_$key.txt ref fb up dn vctrl icp vcpv" "quit" ".endc" ".end"]
    return [join $lines \n]
}

# One vcp's run read back: {offset up down zero reset} and the points behind the gains
proc characterise::pump_lock_read {file cout} {
    variable lock_near
    variable lock_settle
    variable lock_skews
    variable lock_first
    variable lock_lead
    set period 8e-9
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    set data [measure::read_columns $file {time ref fb up dn vctrl icp vcpv}]
    set times [dict get $data time]
    set refEdges {}
    foreach t [measure::crossings $times [dict get $data ref] $half rise] {
        if {$t > $lock_first - $period / 2} {
            lappend refEdges $t
        }
    }
    if {[llength $refEdges] != [llength $lock_skews]} {
        error "characterise: $file has [llength $refEdges] ref edges for [llength $lock_skews] periods"
    }
    set used [lrange $refEdges $lock_settle end]
    set fbEdges [measure::crossings $times [dict get $data fb] $half rise]
    set skews [pump_lock::skews $used $fbEdges $period]
    set charges [pump_lock::charges $times [dict get $data icp] $used $period $lock_lead]
    set stored [pump_lock::stored $times [dict get $data vcpv] $used $period $lock_lead $cout]
    set charges [lmap q $charges c $stored {expr {$q + $c}}]
    set coarseSkews {}
    set coarseCharges {}
    foreach programmed [lrange $lock_skews $lock_settle end] s $skews q $charges {
        if {abs($programmed) != $lock_near} {
            lappend coarseSkews $s
            lappend coarseCharges $q
        }
    }
    set result [pump_lock::gains $coarseSkews $coarseCharges]

    # the model locks where its zero-error charge meets the gain of the offset's side
    set offset [pump_lock::crossing $skews $charges]
    dict set result offset $offset
    dict set result zero [expr {-$offset * ($offset <= 0 ? [dict get $result down] : [dict get $result up])}]
    dict set result reset [pump_lock::reset_pulse $times [dict get $data up] [dict get $data dn] $half \
        $used $period $lock_lead]
    dict set result points [lmap s $skews q $charges {list $s $q}]
    return $result
}

# The pump in lock at each vcp, as rows {vcp up down zero offset reset}. The pump's own
# capacitance on vcp (cout, F at each vcp) holds part of each period's charge at the period's
# end and hands it on over the next ones, so each period counts it from vcp's change.
proc characterise::pump_lock {volts couts {step {}}} {
    set rows {}
    foreach vc $volts cout $couts {
        set key [string map {. p} $vc]
        simulate [pump_lock_deck $vc $step] pump_lock_$key
        set r [pump_lock_read [file join [env SIGNOFF_DIR] pump_lock_$key.txt] $cout]
        foreach point [dict get $r points] {
            lassign $point s q
            puts stderr [format "characterise: pump in lock at %s V: fb %+7.1f ps, %+8.2f fC" $vc [expr {$s * 1e12}] [expr {$q * 1e15}]]
        }
        lappend rows [list $vc [dict get $r up] [dict get $r down] [dict get $r zero] [dict get $r offset] [dict get $r reset]]
    }
    return $rows
}

# Pump currents with the switches held, into vcp held at each point, as the spur bench reads them
proc characterise::pump_held_deck {volts} {
    set vdd [env SIGNOFF_VDD]
    set lines [list "* pump: currents with the switches held at [env SIGNOFF_CORNER]" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2}] "" \
        "vdd vdd 0 $vdd" "vbench vbench 0 $vdd" \
        "vhiin hiin 0 0" "xhi hiin 0 0 vbench vbench hi sky130_fd_sc_hd__inv_2" \
        "xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "vupin upin 0 0" "vdnin dnin 0 0" \
        "xiu1 upin 0 0 vbench vbench up sky130_fd_sc_hd__inv_2" \
        "xiu2 up 0 0 vbench vbench upb sky130_fd_sc_hd__inv_2" \
        "xid1 dnin 0 0 vbench vbench dn sky130_fd_sc_hd__inv_2" \
        "xid2 dn 0 0 vbench vbench dnb sky130_fd_sc_hd__inv_2" \
        "xcp vdd 0 up upb dn dnb iref hi vcp cp" \
        "cw_up up 0 3f" "cw_dn dn 0 3f" "cw_upb upb 0 3f" "cw_dnb dnb 0 3f" "cw_iref iref 0 20f" \
        "vhold vcp 0 dc [lindex $volts 0] ac 1" "" ".control" "set num_threads=1"]
    foreach vc $volts {
        set key [string map {. p} $vc]
        lappend lines "alter vhold dc = $vc" \
            "alter vupin dc = $vdd" "alter vdnin dc = $vdd" "op" "ac lin 1 20e6 20e6" \
            "let cout_$key = imag(-i(vhold)) / (2 * pi * 20e6)" "echo \"cout_$key = \$&cout_$key\"" \
            "alter vupin dc = 0" "alter vdnin dc = $vdd" "op" "let held_up_$key = i(vhold)" \
            "echo \"held_up_$key = \$&held_up_$key\"" \
            "alter vupin dc = $vdd" "alter vdnin dc = 0" "op" "let held_dn_$key = -i(vhold)" \
            "echo \"held_dn_$key = \$&held_dn_$key\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# {vcp up down cout} with the switches held, in A, and the idle pump's capacitance on vcp
# at 20 MHz, in F
proc characterise::pump_held {volts log} {
    set result {}
    foreach vc $volts {
        set key [string map {. p} $vc]
        set values [echoed $log [list held_up_$key held_dn_$key cout_$key]]
        set cout [dict get $values cout_$key]
        if {!($cout > 0 && $cout < 5e-12)} {
            error "characterise: the idle pump's capacitance on vcp at $vc V reads $cout F"
        }
        lappend result [list $vc [dict get $values held_up_$key] [dict get $values held_dn_$key] $cout]
    }
    return $result
}

# The filter as the loop sees it, with the idle pump's capacitance at vcp added to C2
proc characterise::loaded_filter {filter held vcp} {
    set cout [lindex [pump_at [lmap row $held {list [lindex $row 0] [lindex $row 3]}] $vcp] 0]
    puts [format "pump_cout_pf = %.4f" [expr {$cout * 1e12}]]
    dict set filter c2 [expr {[dict get $filter c2] + $cout}]
    return $filter
}

# pump figures at vcp by linear interpolation between the bench's points
proc characterise::pump_at {pump vcp} {
    set v [expr {min(max($vcp, [lindex $pump 0 0]), [lindex $pump end 0])}]
    foreach lower [lrange $pump 0 end-1] upper [lrange $pump 1 end] {
        if {$v <= [lindex $upper 0]} {
            set w [expr {($v - [lindex $lower 0]) / ([lindex $upper 0] - [lindex $lower 0])}]
            set out {}
            foreach x [lrange $lower 1 end] y [lrange $upper 1 end] {
                lappend out [expr {$x + $w * ($y - $x)}]
            }
            return $out
        }
    }
}

# Phase errors of the pump's lag run, one a reference period, fb late positive. Six quiet
# periods, then a falling error that changes sign, roughly as the loop takes out a step.
proc characterise::lag_errors {} {
    return [concat [lrepeat 6 0] [lrepeat 6 1e-9] [lrepeat 6 0.5e-9] [lrepeat 8 -0.2e-9] [lrepeat 6 0]]
}

# Detector and pump driving the filter block, with the varactors as a capacitor on vctrl, so
# vcp moves as it does in the loop. vsense carries the pump's output current.
proc characterise::pump_lag_deck {errors vcp cload {maxstep 10e-12}} {
    set tstop [expr {2e-9 + [llength $errors] * 8e-9}]
    set lines [concat [detector_head "pump lag: detector, pump and filter at [env SIGNOFF_CORNER]" \
        $errors] [list \
        "xpfd vdd 0 ref fb en up upb dn dnb pfd" \
        "xcp vdd 0 up upb dn dnb iref en vout cp" \
        "vsense vout vcp 0" \
        "xlpf vcp vctrl 0 lpf" \
        "* varactors, fast and slow charge together" \
        "cload vctrl 0 $cload" "" \
        ".ic v(vcp)=$vcp v(vctrl)=$vcp v(xlpf.zr)=$vcp" \
        ".option method=trap klu" ".save i(vsense) v(vcp)" ".tran 10p [format %.6g $tstop] 0 [format %.6g $maxstep]" ".control" "set num_threads=1" "run"]]
    for {set k 0} {$k < [llength $errors]} {incr k} {
        set t [expr {2e-9 + $k * 8e-9}]
        lappend lines "meas tran q$k integ i(vsense) from=[format %.6g [expr {$t - 1e-9}]] to=[format %.6g [expr {$t + 7e-9}]]" \
            "echo \"q$k = \$&q$k\"" \
            "meas tran v$k find v(vcp) at=[format %.6g [expr {$t - 1e-9}]]" "echo \"v$k = \$&v$k\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Errors through a first-order lag of alpha a period, the period's own error included
proc characterise::lagged {errors alpha} {
    set state 0.0
    set result {}
    foreach e $errors {
        set state [expr {$state + $alpha * ($e - $state)}]
        lappend result $state
    }
    return $result
}

# Pump charge a period as q = q0 + fast e + slow L(e, tau), where L is the error through a
# first-order lag. q0 is the mean of the quiet periods before the first error; fast and slow
# come in A from least squares at each tau of a geometric grid, and the best tau is kept.
proc characterise::pump_lag_fit {errors charges period} {
    set n [llength $errors]
    if {$n != [llength $charges] || $n < 8} {
        error "characterise: the pump's lag run gives [llength $charges] charges for $n errors"
    }
    foreach value [concat $errors $charges] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "characterise: the pump's lag run has a value \"$value\" that is not a number"
        }
    }
    set quiet {}
    foreach e $errors q $charges {
        if {$e != 0} {
            break
        }
        lappend quiet $q
    }
    if {[llength $quiet] < 2 || [llength $quiet] == $n} {
        error "characterise: the pump's lag run needs quiet periods before its errors"
    }
    set q0 [expr {[tcl::mathop::+ {*}$quiet] / [llength $quiet]}]

    set best {}
    for {set tau 4e-9} {$tau <= 400e-9} {set tau [expr {$tau * 1.05}]} {
        set lag [lagged $errors [expr {1 - exp(-$period / $tau)}]]
        set sxx 0.0; set sxl 0.0; set sll 0.0; set sxq 0.0; set slq 0.0
        foreach e $errors l $lag q $charges {
            set y [expr {$q - $q0}]
            set sxx [expr {$sxx + $e * $e}]
            set sxl [expr {$sxl + $e * $l}]
            set sll [expr {$sll + $l * $l}]
            set sxq [expr {$sxq + $e * $y}]
            set slq [expr {$slq + $l * $y}]
        }
        set det [expr {$sxx * $sll - $sxl * $sxl}]
        if {abs($det) < 1e-12 * $sxx * $sll} {
            continue
        }
        set fast [expr {($sxq * $sll - $slq * $sxl) / $det}]
        set slow [expr {($sxx * $slq - $sxl * $sxq) / $det}]
        set residual 0.0
        foreach e $errors l $lag q $charges {
            set residual [expr {$residual + ($q - $q0 - $fast * $e - $slow * $l) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 3]} {
            set best [list $fast $slow $tau $residual]
        }
    }
    if {$best eq ""} {
        error "characterise: the pump's lag run's errors give no fit"
    }
    # The slow part can come out negative, because the matching loop that follows vcp takes
    # back part of each pulse's charge. Only a pump without a static gain fails.
    lassign $best fast slow tau
    if {$fast <= 0 || $fast + $slow <= 0} {
        error "characterise: the pump's lag fit gives fast [format %.3g $fast] A and slow [format %.3g $slow] A"
    }
    return [dict create fast $fast slow $slow tau $tau q0 $q0]
}

# Filter values at the corner from the filter block itself: R3 from a DC current with vctrl
# grounded, R1, C1 and C2 from the AC response at 2 MHz, and C3 from a second copy left open.
proc characterise::filter_deck {} {
    set lines [list "* filter: element values at [env SIGNOFF_CORNER]" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" "" \
        "iin 0 vcp dc 1u ac 1" "xlpf vcp vctrl 0 lpf" "vshort vctrl 0 0" "" \
        "iin2 0 vcp2 dc 0 ac 1" "xlpf2 vcp2 vctrl2 0 lpf" "rdc2 vcp2 0 1e12" "" \
        ".control" "set num_threads=1" "op" "let r3 = v(vcp) / 1u" "echo \"r3 = \$&r3\"" \
        "ac lin 1 2e6 2e6"]
    foreach {name expression} {vr {real(v(vcp))} vi {imag(v(vcp))} zr {real(v(xlpf.zr))} zi {imag(v(xlpf.zr))}
                               ar {real(v(vcp2))} ai {imag(v(vcp2))} wr {real(v(vctrl2))} wi {imag(v(vctrl2))}} {
        lappend lines "let $name = $expression" "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc characterise::filter_fit {log} {
    set d [echoed $log {r3 vr vi zr zi ar ai wr wi}]
    dict with d {}
    set w [expr {2 * acos(-1) * 2e6}]

    # (V - Z) / Z = j w R1 C1
    set den [expr {$zr * $zr + $zi * $zi}]
    set ratioIm [expr {(($vi - $zi) * $zr - ($vr - $zr) * $zi) / $den}]
    set r1c1 [expr {$ratioIm / $w}]

    # 1 - V/R3 = C2 (j w V) + (V - Z)/R1, real and imaginary parts
    set ar_ [expr {1 - $vr / $r3}]
    set ai_ [expr {-$vi / $r3}]
    set m11 [expr {-$w * $vi}]
    set m12 [expr {$vr - $zr}]
    set m21 [expr {$w * $vr}]
    set m22 [expr {$vi - $zi}]
    set det [expr {$m11 * $m22 - $m12 * $m21}]
    set c2 [expr {($ar_ * $m22 - $m12 * $ai_) / $det}]
    set g1 [expr {($m11 * $ai_ - $ar_ * $m21) / $det}]
    set r1 [expr {1.0 / $g1}]
    set c1 [expr {$r1c1 / $r1}]

    # (V2 - W) / W = j w R3 C3
    set den [expr {$wr * $wr + $wi * $wi}]
    set ratioIm [expr {(($ai - $wi) * $wr - ($ar - $wr) * $wi) / $den}]
    set c3 [expr {$ratioIm / $w / $r3}]

    foreach {name value} [list r1 $r1 c1 $c1 c2 $c2 r3 $r3 c3 $c3] {
        if {$value <= 0} {
            error "characterise: filter $name came out as $value"
        }
    }
    return [dict create r1 $r1 c1 $c1 c2 $c2 r3 $r3 c3 $c3]
}

# crossover and margin of one band from the loop equations (model/budget.py)
proc characterise::crossover {filter icp kvco cvar {lag {}} {tuningLag {}}} {
    variable root
    set command [list python3 [file join $root model budget.py] --kvco $kvco --icp $icp \
        --cvar $cvar --spread 0 --fixed-icp]
    if {[llength $lag]} {
        lappend command --lag {*}$lag
    }
    if {[llength $tuningLag]} {
        lappend command --tuning-lag {*}$tuningLag
    }
    foreach name {r1 c1 c2 r3 c3} {
        lappend command --$name [dict get $filter $name]
    }
    set text [exec {*}$command]
    set values [echoed $text {bw_min_mhz pm_min_deg}]
    return [list [dict get $values bw_min_mhz] [dict get $values pm_min_deg]]
}

# least-squares polynomial without a constant term: y = p1 x + ... + pm x^m
proc characterise::polyfit {xs ys order} {
    set size $order
    set matrix {}
    for {set r 1} {$r <= $size} {incr r} {
        set row {}
        for {set c 1} {$c <= $size} {incr c} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** ($r + $c)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * $x ** $r}]
        }
        lappend row $sum
        lappend matrix $row
    }

    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $size} {incr c} {
        set pivot $c
        for {set r $c} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-300} {
            error "characterise: the polynomial fit is singular"
        }
        set swap [lindex $matrix $c]
        lset matrix $c [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set lead [lindex $matrix $c $c]
        lset matrix $c [lmap value [lindex $matrix $c] {expr {$value / $lead}}]
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $c} {
                continue
            }
            set factor [lindex $matrix $r $c]
            lset matrix $r [lmap a [lindex $matrix $r] b [lindex $matrix $c] {expr {$a - $factor * $b}}]
        }
    }
    return [lmap row $matrix {lindex $row end}]
}

# fitted table of the corner from the block benches
proc characterise::fit_loop {{pump 1}} {
    variable vmid
    variable vlow
    variable vhigh
    set dir [env SIGNOFF_DIR]

    set plan [tuning_plan]
    set vint [aac_start [env SIGNOFF_CORNER] [env SIGNOFF_TEMP]]
    simulate [oscillator_deck "tuning: oscillator at [env SIGNOFF_CORNER]" $plan $vint] tuning
    set tuning [timed tuning_read {tuning_fit [tuning_read [file join $dir tuning.txt] $plan] $plan}]

    # the varactor's share in 1/GHz^2 as a quartic about vmid
    set xs [lmap v [dict get $tuning volts] {expr {$v - $vmid}}]
    set ys [lmap b [dict get $tuning share] {expr {$b * 1e18}}]
    set poly [polyfit $xs $ys 4]
    set worst 0.0
    foreach x $xs y $ys f [dict get $tuning sweep_freqs] {
        lassign $poly p1 p2 p3 p4
        set model [expr {$x * ($p1 + $x * ($p2 + $x * ($p3 + $x * $p4)))}]
        set error [expr {abs($model - $y) * 1e-18 * $f ** 3 / 2}]
        set worst [expr {max($worst, $error)}]
    }

    set fit [dict create corner [env SIGNOFF_CORNER] vdd [env SIGNOFF_VDD] temp [env SIGNOFF_TEMP] \
        a0 [expr {[dict get $tuning a0] * 1e18}] \
        bits [lmap d [dict get $tuning bits] {expr {$d * 1e18}}] \
        vc $vmid poly $poly vlo $vlow vhi $vhigh volts [dict get $tuning volts] share $ys \
        cvar [dict get $tuning cvar] cslow [dict get $tuning cslow] rslow [dict get $tuning rslow] \
        leak [dict get $tuning leak]]
    dict set fit bands [lock_points $tuning]
    dict set fit tuning_lag [tuning_lag [env SIGNOFF_CORNER] $vmid]
    dict set fit fit_error_hz $worst
    dict set fit vint [dict get $tuning vint]

    # the settling run needs the oscillator alone, as its pump and filter are transistors
    if {!$pump} {
        return $fit
    }
    variable lock_volts
    set held [pump_held $lock_volts [simulate [pump_held_deck $lock_volts] pump_held]]
    set lock [pump_lock $lock_volts [lmap row $held {lindex $row 3}]]
    dict set fit pump [lmap row $lock {lrange $row 0 3}]
    dict set fit filter [loaded_filter [filter_fit [simulate [filter_deck] filter]] $held $vmid]
    dict set fit pump_lock $lock
    dict set fit pump_held $held
    return $fit
}

# the pump's gain that the loop sees at DC: the prompt gain in lock, with the lag's later share
proc characterise::static_gain {fit vctrl} {
    lassign [pump_at [dict get $fit pump] $vctrl] up down
    set prompt [expr {($up + $down) / 2}]
    if {![dict exists $fit lag]} {
        return $prompt
    }
    lassign [dict get $fit lag] fast slow
    return [expr {$prompt * ($fast + $slow) / $fast}]
}

# bandwidth and margin of every band that makes the target inside the window
proc characterise::loop_figures {fit} {
    set filter [dict create {*}[dict get $fit filter]]
    set rows {}
    foreach band [dict get $fit bands] {
        lassign $band code vlock kvco
        set icp [static_gain $fit $vlock]
        set lag [expr {[dict exists $fit lag] ? [dict get $fit lag] : {}}]
        set tuningLag [tuning_lag [dict get $fit corner] $vlock]
        lassign [crossover $filter $icp $kvco [expr {[dict get $fit cvar] + [dict get $fit cslow]}] $lag $tuningLag] bw pm
        lappend rows [list $code $vlock $kvco $icp $bw $pm]
        puts stderr [format "characterise: band %2d locks at %.3f V, Kvco %.1f MHz/V, Icp %.1f uA, fc %.3f MHz, PM %.1f deg" \
            $code $vlock [expr {$kvco / 1e6}] [expr {$icp * 1e6}] $bw $pm]
    }
    if {[llength $rows] == 0} {
        error "characterise: no band makes 4.0 GHz inside the window"
    }
    return $rows
}

proc characterise::compile_model {} {
    variable root
    set osdi [file join [env SIGNOFF_DIR] vco.osdi]
    if {[catch {exec openvaf [file join $root model vco.va] -o $osdi 2>@1} message]} {
        error "characterise: openvaf failed on model/vco.va: $message"
    }
    return $osdi
}

# band whose lock point lies nearest vmid, as the window check leaves it
proc characterise::middle_band {fit} {
    variable vmid
    set best {}
    foreach band [dict get $fit bands] {
        if {$best eq "" || abs([lindex $band 1] - $vmid) < abs([lindex $best 1] - $vmid)} {
            set best $band
        }
    }
    return $best
}

# held band from a 1 ns phase error: settling to 20 ps and the last ten errors
proc characterise::model_lock {fit osdi band vlock tstop} {
    set dir [env SIGNOFF_DIR]
    set opts [dict create title "model lock at [dict get $fit corner], band $band" tstop $tstop \
        maxstep 20e-12 osdi $osdi band $band phase 1e-9 vctrl $vlock \
        save {v(dphase) v(trun) v(vctrl)} \
        after [list "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
                   "wrdata model_lock.txt v(dphase) v(trun) v(vctrl)"]]
    simulate [model::deck $fit $opts] model_lock
    set data [measure::read_columns [file join $dir model_lock.txt] {time v(dphase) v(trun) v(vctrl)}]
    set errors [model::phase_errors [dict get $data time] [dict get $data v(dphase)] [dict get $data v(trun)] 2e-9]
    return $errors
}

# Logic from rtl/ compiled for d_cosim, or "" when the logic is not in the tree
proc characterise::compile_logic {} {
    variable root
    set sources {}
    foreach name {pll_pkg synchroniser reset_sync fcount band_search lockdet seq regs pll_logic} {
        lappend sources [file join $root rtl $name.sv]
    }
    lappend sources [file join $root bench logic_cosim.sv]
    foreach file $sources {
        if {![file isfile $file]} {
            return ""
        }
    }
    set image [file join [env SIGNOFF_DIR] logic_cosim]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "characterise: iverilog failed on the logic: $message"
    }
    return $image
}

# Cold start with the logic: pll_en and rst_n rise at 0.1 us; time from there until the phase
# error stays within 20 ps, and the time of the lock flag
proc characterise::cold_lock {fit osdi image tstop} {
    set dir [env SIGNOFF_DIR]
    set ten 0.1e-6
    set inputs {d_clk_ctl d_fb2 d_rst_n d_pll_en d_zero d_late d_high d_low d_zero
                d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero}
    set outputs {d_run d_pump_en d_preset d_hold d_window_en d_band4 d_band3 d_band2 d_band1 d_band0
                 d_trim1 d_trim0 d_lock d_cal_fail d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0}
    set logic [dict create vvp $image inputs $inputs outputs $outputs \
        stimuli [list "aflags \[d_lock d_cal_fail\] \[locka calfaila\] bridge_out"]]
    set opts [dict create title "cold lock at [dict get $fit corner]" tstop $tstop maxstep 100e-12 tstep 1e-9 \
        osdi $osdi band logic logic $logic t_en $ten vctrl 0.85 \
        save {v(dphase) v(trun) v(vctrl) v(locka) v(calfaila) v(ba0) v(ba1) v(ba2) v(ba3) v(ba4)} \
        after [list "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "linearize" \
                   "wrdata cold.txt v(dphase) v(trun) v(vctrl) v(locka) v(calfaila) v(ba0) v(ba1) v(ba2) v(ba3) v(ba4)"]]
    simulate [model::deck $fit $opts] cold
    set data [measure::read_columns [file join $dir cold.txt] \
        {time v(dphase) v(trun) v(vctrl) v(locka) v(calfaila) v(ba0) v(ba1) v(ba2) v(ba3) v(ba4)}]
    set times [dict get $data time]
    set errors [model::phase_errors $times [dict get $data v(dphase)] [dict get $data v(trun)] $ten]
    set edges [lmap pair $errors {lindex $pair 0}]
    set values [lmap pair $errors {lindex $pair 1}]
    if {[catch {measure::settle_time $edges $values 20e-12} settled]} {
        puts stderr "characterise: cold start not settled ($settled)"
        set settled ""
    }
    set band 0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {[lindex [dict get $data v(ba$bit)] end] > 0.5} {
            incr band [expr {1 << $bit}]
        }
    }
    set lockAt [measure::crossings $times [dict get $data v(locka)] 0.5 rise]
    return [dict create cold_lock [expr {$settled eq "" ? "" : $settled - $ten}] band $band \
        lock_flag [expr {[llength $lockAt] ? [lindex $lockAt 0] - $ten : ""}] \
        cal_fail [expr {[lindex [dict get $data v(calfaila)] end] > 0.5}] \
        vctrl [lindex [dict get $data v(vctrl)] end] last_error [lindex $values end]]
}

# The pump in lock at each vcp against its own currents with the switches held there, as
# figures in uA and ps. The least ratio over both sides and every vcp is the row's figure.
proc characterise::pump_figures {fit} {
    set figures [dict create]
    set ratios {}
    foreach row [dict get $fit pump_lock] held [dict get $fit pump_held] {
        lassign $row vc up down zero offset reset
        lassign $held heldVc heldUp heldDown
        if {$heldVc != $vc || !($heldUp > 0) || !($heldDown > 0)} {
            error "characterise: the held pump gives \"$held\" against the pump in lock at $vc V"
        }
        set key [string map {. p} $vc]
        dict set figures gain_up_ua_at_$key [expr {$up * 1e6}]
        dict set figures gain_dn_ua_at_$key [expr {$down * 1e6}]
        dict set figures held_up_ua_at_$key [expr {$heldUp * 1e6}]
        dict set figures held_dn_ua_at_$key [expr {$heldDown * 1e6}]
        dict set figures offset_ps_at_$key [expr {$offset * 1e12}]
        dict set figures reset_ps_at_$key [expr {$reset * 1e12}]
        lappend ratios [expr {$up / $heldUp}] [expr {$down / $heldDown}]
    }
    dict set figures pump_lock_ratio_min [tcl::mathfunc::min {*}$ratios]
    return $figures
}

# model/jitter.tcl with the fitted Kvco, Icp and band, and the reset pulse and static offset
# of the pump in lock; its figures pass through
proc characterise::jitter {kvco icp band vctrl reset offset} {
    variable root
    set script [file join $root model jitter.tcl]
    if {![file isfile $script]} {
        puts stderr "characterise: model/jitter.tcl is missing, so there is no jitter figure"
        return
    }
    set started [clock milliseconds]
    set vaac [aac_start [env SIGNOFF_CORNER] [env SIGNOFF_TEMP]]
    if {[catch {exec tclsh $script -kvco $kvco -icp $icp -band $band -vctrl $vctrl -vaac $vaac \
            -reset $reset -offset $offset 2>@stderr} output]} {
        error "characterise: model/jitter.tcl failed: $output"
    }
    puts $output
    puts stderr [format "characterise: jitter took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# wall time of one part of the model bench, with its simulation and what reads it
proc characterise::timed {name body} {
    set started [clock milliseconds]
    set result [uplevel 1 $body]
    puts stderr [format "characterise: part %s took %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $result
}

proc characterise::model_bench {} {
    variable vmid
    set dir [env SIGNOFF_DIR]
    set fit [timed fit {fit_loop}]

    # The pump's lag at vmid goes into every band's crossover and margin and into the model
    # runs, because the agree bench showed that the loop's step follows it. A 20 ps step moved
    # the charges by 1.1 fC in 150 fC and the margin by 0.1 deg (ss -40 C), and takes 41 % less.
    set lag [timed pump_lag {pump_lag [dict get $fit pump] $vmid [expr {[dict get $fit cvar] + [dict get $fit cslow]}] \
        [lindex [pump_at [lmap row [dict get $fit pump_held] {list [lindex $row 0] [lindex $row 3]}] $vmid] 0] 20e-12}]
    dict set fit lag $lag
    lassign $lag fast slow tau
    puts [format "pump_slow_share = %.4f" $slow]
    puts [format "pump_lag_ns = %.2f" [expr {$tau * 1e9}]]
    puts [format "pump_static_ua_at_vmid = %.2f" [expr {[static_gain $fit $vmid] * 1e6}]]
    dict for {name value} [pump_figures $fit] {
        puts [format "%s = %.4g" $name $value]
    }

    model::write_fit [file join $dir fit.txt] $fit \
        "model/characterise.tcl (bench model) at [env SIGNOFF_CORNER], [env SIGNOFF_VDD] V, [env SIGNOFF_TEMP] C"

    set rows [timed loop_figures {loop_figures $fit}]
    set kvcos [lmap row $rows {lindex $row 2}]
    set bws [lmap row $rows {lindex $row 4}]
    set pms [lmap row $rows {lindex $row 5}]
    puts [format "bands = %d" [llength $rows]]
    puts [format "kvco_max_mhz_v = %.2f" [expr {[tcl::mathfunc::max {*}$kvcos] / 1e6}]]
    puts [format "kvco_min_mhz_v = %.2f" [expr {[tcl::mathfunc::min {*}$kvcos] / 1e6}]]
    puts [format "bw_min_mhz = %.4f" [tcl::mathfunc::min {*}$bws]]
    puts [format "bw_max_mhz = %.4f" [tcl::mathfunc::max {*}$bws]]
    puts [format "pm_min_deg = %.2f" [tcl::mathfunc::min {*}$pms]]
    puts [format "cvar_pf = %.4f" [expr {[dict get $fit cvar] * 1e12}]]
    puts [format "cvar_slow_pf = %.4f" [expr {[dict get $fit cslow] * 1e12}]]
    puts [format "tuning_fit_err_mhz = %.3f" [expr {[dict get $fit fit_error_hz] / 1e6}]]
    puts stderr [format "characterise: AAC integrator at %.3f V at the end of the tuning run" [dict get $fit vint]]

    set osdi [timed compile_model {compile_model}]
    lassign [middle_band $fit] band vlock
    set errors [timed model_lock {model_lock $fit $osdi $band $vlock 2e-6}]
    set times [lmap pair $errors {lindex $pair 0}]
    set values [lmap pair $errors {lindex $pair 1}]
    puts [format "model_phase_err_ps = %.3f" [expr {[measure::worst_abs [lrange $values end-9 end]] * 1e12}]]
    if {[catch {measure::settle_time $times $values 20e-12} settle]} {
        puts stderr "characterise: held band $band not settled in 2 us ($settle)"
    } else {
        puts [format "model_settle_us = %.4f" [expr {$settle * 1e6}]]
    }

    # cold start through the band search needs the logic
    set image [timed compile_logic {compile_logic}]
    if {$image eq ""} {
        puts stderr "characterise: rtl/ or bench/logic_cosim.sv is missing, so there is no cold lock figure"
    } else {
        set cold [timed cold_lock {cold_lock $fit $osdi $image 32e-6}]

        # a start that never settles, or never raises lock, leaves its figure out, so its row fails
        foreach {key name} {cold_lock cold_lock_us lock_flag cold_lock_flag_us} {
            if {[dict get $cold $key] ne ""} {
                puts [format "$name = %.3f" [expr {[dict get $cold $key] * 1e6}]]
            }
        }
        puts [format "cold_band = %d" [dict get $cold band]]
        puts [format "cold_cal_fail = %d" [dict get $cold cal_fail]]
    }

    # jitter estimate at the slow corner, hot, on the band nearest vmid
    if {[env SIGNOFF_CORNER] eq "ss" && [env SIGNOFF_TEMP] == 125} {
        set row [lsearch -inline -index 0 $rows $band]
        set lock [lmap r [dict get $fit pump_lock] {list [lindex $r 0] [lindex $r 4] [lindex $r 5]}]
        lassign [pump_at $lock $vlock] offset reset
        timed jitter {jitter [lindex $row 2] [lindex $row 3] $band $vlock $reset $offset}
    }
}

# Step figures of a phase error sequence {{t e} ...} from its first edge, taken about the
# loop's own final error: the time and size of the overshoot past it, and the settling time
# into 10 % of the first error's distance from it
proc characterise::step_figures {errors {final 0.0}} {
    if {[llength $errors] < 4} {
        error "characterise: [llength $errors] phase errors, too few for a step response"
    }
    if {![string is double -strict $final] || [string match -nocase *n* $final]} {
        error "characterise: the final error \"$final\" is not a number"
    }
    set errors [lmap pair $errors {list [lindex $pair 0] [expr {[lindex $pair 1] - $final}]}]
    lassign [lindex $errors 0] t0 e0
    if {$e0 == 0} {
        error "characterise: the step starts with no phase error"
    }
    set sign [expr {$e0 > 0 ? 1 : -1}]
    set crossed 0
    set peak 0.0
    set peakTime {}
    set settle {}
    foreach pair $errors {
        lassign $pair t e
        if {$sign * $e < 0} {
            set crossed 1
        }
        if {$crossed && -$sign * $e > $peak} {
            set peak [expr {-$sign * $e}]
            set peakTime [expr {$t - $t0}]
        }
        if {abs($e) > 0.1 * abs($e0)} {
            set settle {}
        } elseif {$settle eq ""} {
            set settle [expr {$t - $t0}]
        }
    }
    if {$peakTime eq ""} {
        error "characterise: the phase error never crosses zero"
    }
    if {$settle eq ""} {
        error "characterise: the phase error is still outside 10 % of the step at the end"
    }
    return [dict create peak_time $peakTime overshoot [expr {$peak / abs($e0)}] settle $settle]
}

# Model of one band from a short oscillator run at the preset: 1/f^2 at three vctrl points
# 50 mV apart and one 0.25 V up, the bank folded into a0. The middle point is held 60 ns,
# because the varactor keeps drawing charge for about 100 ns after a step. The far point
# sets the curvature, since the loop moves vctrl about 0.3 V up on the agree step and a
# quadratic through 50 mV alone read 180 MHz/V there against 160 MHz/V (tt).
proc characterise::band_fit {code vctrl vaac} {
    variable target
    set dir [env SIGNOFF_DIR]
    set plan [list [list $code [expr {$vctrl - 0.05}] 50e-9] [list $code $vctrl 60e-9] \
        [list $code [expr {$vctrl + 0.05}] 30e-9] [list $code [expr {$vctrl + 0.25}] 30e-9]]
    simulate [oscillator_deck "band: oscillator at [env SIGNOFF_CORNER], band $code" $plan $vaac] band
    set data [tuning_read [file join $dir tuning.txt] $plan]
    set volts {}
    set freqs {}
    for {set index 0} {$index < 4} {incr index} {
        lappend volts [lindex $plan $index 1]
        lappend freqs [segment_frequency $data $plan $index]
    }

    # varactor charge of the middle step over its hold, less the leakage before it
    set starts [dict get $data starts]
    lassign [vctrl_current $data [expr {[lindex $starts 1] - 10e-9}] [lindex $starts 1]] leak
    lassign [vctrl_load $data [lindex $starts 1] [lindex $plan 1 2] 0.05 $leak] cvar cslow rslow

    set inverse [lmap f $freqs {expr {1e18 / $f ** 2}}]
    lassign [kvco::quadratic $volts $inverse $vctrl 3] c0
    set xs [lmap v $volts {expr {$v - $vctrl}}]
    set ys [lmap y $inverse {expr {$y - $c0}}]
    lassign [polyfit $xs $ys 2] c1 c2
    set kvco [kvco::local_slope [lrange $volts 0 2] [lrange $freqs 0 2] $vctrl]
    puts stderr [format "characterise: band %d at %.3f V makes %.4f GHz, Kvco %.1f MHz/V, %.4f GHz at %.3f V, %.3f pF and %.3f pF behind %.0f kOhm on vctrl" \
        $code $vctrl [expr {[lindex $freqs 1] / 1e9}] [expr {$kvco / 1e6}] [expr {[lindex $freqs 3] / 1e9}] \
        [lindex $volts 3] [expr {$cvar * 1e12}] [expr {$cslow * 1e12}] [expr {$rslow / 1e3}]]
    return [dict create a0 $c0 bits {0 0 0 0 0} vc $vctrl poly [list $c1 $c2 0 0] \
        vlo [expr {$vctrl - 0.3}] vhi [expr {$vctrl + 0.3}] volts $volts share $inverse \
        cvar $cvar cslow $cslow rslow $rslow leak $leak kvco $kvco freqs $freqs]
}

# True once a step record holds count errors, so that it reaches the end of the settling fit
proc characterise::step_done {errors count} {
    return [expr {[llength $errors] >= $count}]
}

# Step run on transistors. The run is released at 6 ns and the dividers restart on the ref
# edge at 10 ns. At 22 ns the first fb edge gives the restart latency. The ref edges from 26
# ns move so that fb keeps the model's static error, and those from 186 ns on move so that fb
# comes 1 ns later still. The run goes on for fit_count periods after the step, to the end of
# the settling fit, fit_end after the first edge.
#
# The loop starts at its lock point with vcp and C1 at the model's offsets from vctrl. The
# pump is enabled at 20 ns, after fb's first edge, because at 10.5 ns the detector took the
# whole restart latency as one error at 18 ns (482 ps at ss), and that kick still rang on
# vctrl at the step. The pump's own wake-up leaves some 5 fC of UP charge a period that fades
# over about 60 ns, so at ss the loop still rings through the hold (9 ps, 8 mV on vctrl). The
# step stays at 186 ns, since a step at 106 ns came at the ring's far end, and the
# transistors' final error read -6.5 ps instead of 3.4 ps (ss).
#
# The free run counts fb from its second edge to 48 ns. On the two free runs of the ss agree
# run at commit 5135524 (schematic), that moved the lock point by 1 mV against a count from
# 28 to 70 ns.
#
# ngspice's alter takes under a thousand words, and the moved reference up to the limit has
# some 1100, so the first alter moves the edges up to split and a second one, at a stop in
# the flat low half of a reference period before split, moves the rest.
namespace eval characterise {
    variable agree {
        late 1e-9 probe 22e-9 limit 1.12e-6 split 640e-9
        tstep 5e-12 maxstep 5e-12 t_run 6e-9 t_pump 20e-9 hold_at 24e-9 shift_at 183e-9
        free_from 20e-9 free_stop 48e-9 model_lock 3e-6 final_count 4 settled_pct 1.0
        fit_start 0.2e-6 fit_end 0.9e-6 fit_count 114 drift_limit 1e-12
    }
}

# Free-running frequency from fb's rising edges after t0, over whole periods
proc characterise::fb_frequency {fbEdges t0} {
    set edges {}
    foreach t $fbEdges {
        if {$t >= $t0} {
            lappend edges $t
        }
    }
    if {[llength $edges] < 3} {
        error "characterise: [llength $edges] fb edges after [format %.0f [expr {$t0 * 1e9}]] ns, three are needed for a frequency"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "characterise: the fb edges are not in time order"
    }
    return [expr {$::model::ndiv * ([llength $edges] - 1) / $span}]
}

# Mean of the last count errors of a sequence {{t e} ...}
proc characterise::final_error {errors count} {
    if {[llength $errors] < $count} {
        error "characterise: [llength $errors] phase errors, $count are needed for a final error"
    }
    set sum 0.0
    foreach pair [lrange $errors end-[expr {$count - 1}] end] {
        set e [lindex $pair 1]
        if {![string is double -strict $e] || [string match -nocase *n* $e]} {
            error "characterise: phase error \"$e\" is not a number"
        }
        set sum [expr {$sum + $e}]
    }
    return [expr {$sum / $count}]
}

# Rms difference of two step responses edge by edge, each about its own final error, over
# the edges that both have
proc characterise::trajectory_rms {first firstFinal second secondFinal} {
    set count [expr {min([llength $first], [llength $second])}]
    if {$count == 0} {
        error "characterise: no phase errors to compare"
    }
    set sum 0.0
    foreach a [lrange $first 0 $count-1] b [lrange $second 0 $count-1] {
        set ea [lindex $a 1]
        set eb [lindex $b 1]
        foreach value [list $ea $eb] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "characterise: phase error \"$value\" is not a number"
            }
        }
        set sum [expr {$sum + (($ea - $firstFinal) - ($eb - $secondFinal)) ** 2}]
    }
    return [expr {sqrt($sum / $count)}]
}

# Worst distance in percent of a state {name value ...} from its final one
proc characterise::state_offset {state final} {
    set worst 0.0
    foreach {name value} $state {
        if {![dict exists $final $name]} {
            error "characterise: no final value of $name"
        }
        set end [dict get $final $name]
        if {$end == 0} {
            error "characterise: the final value of $name is zero"
        }
        set worst [expr {max($worst, 100.0 * abs($value - $end) / abs($end))}]
    }
    return $worst
}

# A node's first sample against the .ic that the run set. ngspice drops every .ic where gmin
# and source stepping both fail and it falls back to a transient operating point (vctrl at
# 0.221 V for an .ic of 0.832 V, agree free run at ff -40 C with inverters on the tie levels).
proc characterise::check_start {times values level what} {
    if {[llength $times] == 0 || [lindex $times 0] != 0} {
        error "characterise: $what has no sample at time 0"
    }
    set start [lindex $values 0]
    if {abs($start - $level) > 1e-3} {
        error "characterise: $what starts at $start V, not at its .ic of [format %.4f $level] V"
    }
}

# Frequency and mean vctrl of the whole loop with the pump off, from vctrl at the start:
# {freq vctrl}
proc characterise::free_run {state vctrl name} {
    variable agree
    set dir [env SIGNOFF_DIR]
    set opts [dict merge $agree [dict create title "agree: free-running loop at [env SIGNOFF_CORNER]" \
        tstop [dict get $agree free_stop] tstart 0 t_pump 1 shift 0 shift_at 1 \
        save {v(xpll.fb) v(xpll.vctrl)} after [list "wrdata $name.txt v(xpll.fb) v(xpll.vctrl)"]]]
    # Gmin stepping may fail at some vctrl before source stepping finds the operating point,
    # so the warning that the block benches' check reads as a failed measurement is let by.
    set deck [loop::deck $opts [dict replace $state vctrl $vctrl]]
    regsub -line {^\.options method=trap$} $deck {.options method=trap klu} deck
    set run [spice::simulate $deck $name]
    puts stderr [format "characterise: %s took %.0f s" $name [dict get $run wall]]
    set data [measure::read_columns [file join $dir $name.txt] {time v(xpll.fb) v(xpll.vctrl)}]
    set times [dict get $data time]
    check_start $times [dict get $data v(xpll.vctrl)] $vctrl "the free run's vctrl ($name)"
    set fbEdges [measure::crossings $times [dict get $data v(xpll.fb)] [expr {[env SIGNOFF_VDD] / 2.0}] rise]
    set freq [fb_frequency $fbEdges [dict get $agree free_from]]
    set used [lmap t $fbEdges {expr {$t >= [dict get $agree free_from] ? $t : [continue]}}]
    return [list $freq [measure::mean $times [dict get $data v(xpll.vctrl)] [lindex $used 0] [lindex $used end]]]
}

# vctrl at which a loop running at freq from vctrl makes 4.0 GHz, on the sweep's slope in Hz/V
proc characterise::lock_guess {vctrl freq slope} {
    variable target
    foreach value [list $vctrl $freq $slope] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "characterise: \"$value\" is not a number for the lock point's guess"
        }
    }
    if {$slope <= 0} {
        error "characterise: the sweep's slope [format %.3g $slope] Hz/V is not positive"
    }
    return [expr {$vctrl - ($freq - $target) / $slope}]
}

# Frequency of a band's fitted curve at vctrl
proc characterise::curve_frequency {fit vctrl} {
    lassign [dict get $fit poly] p1 p2 p3 p4
    set x [expr {$vctrl - [dict get $fit vc]}]
    set inverse [expr {[dict get $fit a0] + $x * ($p1 + $x * ($p2 + $x * ($p3 + $x * $p4)))}]
    if {$inverse <= 0} {
        error "characterise: the band's curve has no frequency at $vctrl V"
    }
    return [expr {1e9 / sqrt($inverse)}]
}

# The band's fit with a0 moved so that its curve makes freq at vctrl
proc characterise::shift_curve {fit vctrl freq} {
    set now [curve_frequency $fit $vctrl]
    dict set fit a0 [expr {[dict get $fit a0] + 1e18 / $freq ** 2 - 1e18 / $now ** 2}]
    return $fit
}

# Static phase error of the model in lock on the band's fit, and the offsets of vcp and C1
# from vctrl there: {static vcp zr}
proc characterise::model_static {fit osdi} {
    variable agree
    variable target
    set dir [env SIGNOFF_DIR]
    set span [dict get $agree model_lock]
    set opts [dict create title "agree: model in lock at [env SIGNOFF_CORNER]" tstop $span maxstep 5e-12 \
        osdi $osdi band 0 phase 0 vctrl [band_vctrl $fit $target] save {v(dphase) v(trun) v(vctrl) v(vcp) v(zr)} \
        after [list "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
                   "wrdata model_lock.txt v(dphase) v(trun) v(vctrl) v(vcp) v(zr)"]]
    simulate [model::deck $fit $opts] model_lock
    set data [measure::read_columns [file join $dir model_lock.txt] {time v(dphase) v(trun) v(vctrl) v(vcp) v(zr)}]
    set times [dict get $data time]
    set errors [model::phase_errors $times [dict get $data v(dphase)] [dict get $data v(trun)] 0]
    set static [final_error $errors [dict get $agree final_count]]
    set t1 [lindex $errors end 0]
    set t0 [expr {$t1 - [dict get $agree final_count] / $::model::fref}]
    set means {}
    foreach node {vctrl vcp zr} {
        dict set means $node [measure::mean $times [dict get $data v($node)] $t0 $t1]
    }
    puts stderr [format "characterise: model static error %.1f ps" [expr {$static * 1e12}]]
    return [list $static [expr {[dict get $means vcp] - [dict get $means vctrl]}] \
        [expr {[dict get $means zr] - [dict get $means vctrl]}]]
}

proc characterise::transistor_step {state preset} {
    variable agree
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set level [expr {$vdd / 2.0}]
    set limit [dict get $agree limit]
    set state [dict merge $state [dict create vctrl [dict get $preset vlock] vcp [dict get $preset vcp] \
        zr [dict get $preset zr] vint [dict get $preset vint]]]
    set nodes {v(ref_clk) v(xpll.fb) v(xpll.vctrl) v(xpll.vcp) v(xpll.xlpf.zr) v(xpll.xaac.vint)}
    set count [dict get $agree fit_count]
    set stop [expr {[dict get $agree shift_at] + ($count + 1) / $::model::fref + 4e-9}]
    if {$stop > $limit} {
        error "characterise: $count periods after the step need [format %.0f [expr {$stop * 1e9}]] ns, past the limit"
    }

    set opts [dict merge $agree [dict create title "agree: whole transistor loop at [env SIGNOFF_CORNER]" \
        tstop $limit tstart 0 shift 0 save $nodes after {}]]

    set file [file join $dir agree_loop.txt]
    set session [loop::session_open [loop::session_deck $opts $state] agree_loop]
    try {
        # ref edges from 26 ns on hold fb at the static error, from 186 ns late by the step
        set static [dict get $preset static]
        lassign [loop::restart_shift $session [dict replace $opts tstop [dict get $agree split]] \
            [dict get $agree late] $file $static] latency now
        puts [format "latency_ps = %.1f" [expr {$latency * 1e12}]]
        set data [measure::read_columns $file {time v(ref_clk) v(xpll.fb)}]
        set fbEdges [measure::crossings [dict get $data time] [dict get $data v(xpll.fb)] $level rise]
        set firstFb [lindex [lmap t $fbEdges {expr {$t > [dict get $opts t_run] ? $t : [continue]}}] 0]
        if {$firstFb eq "" || $firstFb >= [dict get $opts t_pump]} {
            error "characterise: fb's first edge came after the pump was enabled at [dict get $opts t_pump] s"
        }

        # rest of the moved reference, from a stop in the flat low half of a period
        lassign [reference_tail $opts $latency $static] pause tail
        run_to $session $pause
        loop::session_do $session "alter @vrefsrc\[pwl\] = \[ [join $tail { }] \]"
        set now [run_to $session $stop]

        loop::session_do $session "wrdata $file [join $nodes { }]"
        set data [measure::read_columns $file [list time {*}$nodes]]
        lassign [measure::paired_errors [dict create time [dict get $data time] \
            ref [dict get $data v(ref_clk)] fb [dict get $data v(xpll.fb)]] $level] refEdges values
        set errors {}
        set held {}
        foreach t $refEdges e $values {
            if {$t > [dict get $opts shift_at]} {
                lappend errors [list $t $e]
            } elseif {$t > [dict get $opts hold_at]} {
                lappend held [list $t $e]
            }
        }
        if {![step_done $errors $count]} {
            error "characterise: the transistor loop gave [llength $errors] errors after the step by [format %.0f [expr {$now * 1e9}]] ns, $count are needed"
        }
    } finally {
        loop::session_close $session
    }

    # state over the last held period, the one that gives the step's frequency, and over the
    # last period of the run
    set nodes {vctrl v(xpll.vctrl) vcp v(xpll.vcp) zr v(xpll.xlpf.zr) vint v(xpll.xaac.vint)}
    set before [period_means $data $nodes [lindex $held end-1 0] [lindex $held end 0]]
    set after [period_means $data $nodes [lindex $errors end-1 0] [lindex $errors end 0]]
    return [dict create errors $errors held $held tstop $now before $before after $after]
}

# Runs a session on to time t; returns the time reached
proc characterise::run_to {session t} {
    loop::session_do $session "delete all"
    loop::session_do $session "stop when time > $t"
    loop::session_do $session "resume"
    set now [loop::session_value $session "time\[length(time)-1\]"]
    if {$now < $t} {
        error "characterise: the loop stopped at $now s, before $t s"
    }
    return $now
}

# Second part of the moved reference, as loop::restart_shift moves it, for the alter at a
# stop: {stop words}. The stop lies 6 ns after the start of the last period but one that the
# first part holds, where the source is low, and the words start from the point before it,
# so that the point the run is heading for stays a point of the source and its chain of
# breakpoints carries on.
proc characterise::reference_tail {opts latency static} {
    set vdd [env SIGNOFF_VDD]
    set shift [expr {$latency - $static - [dict get $opts late]}]
    set hold [expr {$latency - $static}]
    set first [loop::ref_pwl $vdd [dict get $opts split] [dict get $opts shift_at] $shift [dict get $opts hold_at] $hold]
    set points [loop::ref_pwl $vdd [dict get $opts limit] [dict get $opts shift_at] $shift [dict get $opts hold_at] $hold]
    if {[llength $first] < 18 || [lrange $points 0 [llength $first]-1] ne $first} {
        error "characterise: the reference's first part is not the start of the whole"
    }
    lassign [lrange $first end-15 end-14] riseStart
    set stop [expr {$riseStart + 50e-12 + 6e-9}]
    set words {}
    foreach {t v} $points {
        lappend words $t [expr {$vdd - $v}]
    }
    set from [expr {[llength $first] - 10}]
    if {[lindex $words $from] >= $stop || [lindex $words $from+2] <= $stop} {
        error "characterise: the reference's stop at $stop s is not in a low half period"
    }
    set words [lrange $words $from end]
    if {[llength $words] > 990} {
        error "characterise: [llength $words] numbers for the reference's second part, more than ngspice's alter takes"
    }
    return [list $stop $words]
}

# Means of the named nodes {name node ...} over one reference period. The tank leaves some
# 40 mV peak to peak at twice its frequency on vctrl, so a single sample reads the state up
# to 20 mV off (ss, 125 C), and the phase of that ripple is fixed in lock.
proc characterise::period_means {data nodes t0 t1} {
    set times [dict get $data time]
    set means {}
    foreach {name node} $nodes {
        if {![dict exists $data $node]} {
            error "characterise: no $node in the run's waveforms"
        }
        dict set means $name [measure::mean $times [dict get $data $node] $t0 $t1]
    }
    return $means
}

# The pump's lag at vcp from the detector, pump and filter run, as {1 slow tau}: the charge
# that comes through the lag as a share of the charge at once. The table's gains are the
# prompt gains in lock, so the share at once is 1 and the static gain is prompt (1 + slow).
proc characterise::pump_lag {pump vctrl cload cout {maxstep 10e-12}} {
    set errors [lag_errors]
    set log [simulate [pump_lag_deck $errors $vctrl $cload $maxstep] pump_lag]
    set names [lmap k [lsearch -all $errors *] {string cat q $k}]
    set echoes [echoed $log $names]
    set charges [lmap name $names {dict get $echoes $name}]

    # the charge held on the pump's own capacitance counts in its period, as in the lock runs
    set starts [echoed $log [lmap k [lsearch -all $errors *] {string cat v $k}]]
    set volts [lmap k [lsearch -all $errors *] {dict get $starts v$k}]
    set charges [lmap q [lrange $charges 0 end-1] v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] {
        expr {$q + $cout * ($v1 - $v0)}
    }]
    set errors [lrange $errors 0 end-1]
    set lag [pump_lag_fit $errors $charges 8e-9]
    lassign [pump_at $pump $vctrl] up down
    set gain [expr {($up + $down) / 2}]
    puts stderr [format "characterise: pump lag at %.3f V: %.1f uA at once and %.1f uA through %.1f ns, against %.1f uA in lock" \
        $vctrl [expr {[dict get $lag fast] * 1e6}] [expr {[dict get $lag slow] * 1e6}] [expr {[dict get $lag tau] * 1e9}] [expr {$gain * 1e6}]]
    puts [format "pump_lag_fast_ua = %.2f" [expr {[dict get $lag fast] * 1e6}]]
    puts [format "pump_lag_slow_ua = %.2f" [expr {[dict get $lag slow] * 1e6}]]
    return [list 1.0 [expr {[dict get $lag slow] / [dict get $lag fast]}] [dict get $lag tau]]
}

# Model of the sweep's band at the corner from its block benches
proc characterise::agree_fit {state {bench agree}} {
    set corner [env SIGNOFF_CORNER]
    set code [dict get $state code]
    set vctrl [dict get $state vctrl]
    set fit [band_fit $code $vctrl [dict get $state vint]]
    # pump at the lock point and at the window ends, since vcp swings some 0.3 V in the step
    set volts [lsort -real -unique [list 0.35 [format %.4f $vctrl] 1.35]]
    set held [pump_held $volts [simulate [pump_held_deck $volts] pump_held]]
    set pump [lmap row [pump_lock $volts [lmap row $held {lindex $row 3}]] {lrange $row 0 3}]
    set filter [loaded_filter [filter_fit [simulate [filter_deck] filter]] $held $vctrl]
    dict set fit pump $pump
    dict set fit filter $filter

    # pump's lag, as shares of its gain at the lock point
    dict set fit lag [pump_lag $pump $vctrl [expr {[dict get $fit cvar] + [dict get $fit cslow]}] \
        [lindex [pump_at [lmap row $held {list [lindex $row 0] [lindex $row 3]}] $vctrl] 0]]
    dict set fit corner $corner
    dict set fit vdd [env SIGNOFF_VDD]
    dict set fit temp [env SIGNOFF_TEMP]
    dict set fit bands [list [list $code $vctrl [dict get $fit kvco]]]
    model::write_fit [file join [env SIGNOFF_DIR] fit_band.txt] $fit \
        "model/characterise.tcl (bench $bench) at $corner, band $code"
    return $fit
}

# Oscillator frequency that the last two errors before the step give, from the feedback
# period between them
proc characterise::held_frequency {held} {
    variable target
    if {[llength $held] < 2} {
        error "characterise: [llength $held] errors before the step, two are needed for its frequency"
    }
    lassign [lindex $held end-1] t1 e1
    lassign [lindex $held end] t2 e2
    set period [expr {$t2 - $t1}]
    if {$period <= 0} {
        error "characterise: the errors before the step are not in time order"
    }
    return [expr {$target * $period / ($period + $e2 - $e1)}]
}

# vctrl at which a band's fitted curve makes a frequency, by Newton's method inside vlo..vhi
proc characterise::band_vctrl {fit freq} {
    set goal [expr {1e18 / $freq ** 2 - [dict get $fit a0]}]
    lassign [dict get $fit poly] p1 p2 p3 p4
    set x 0.0
    for {set i 0} {$i < 30} {incr i} {
        set share [expr {$x * ($p1 + $x * ($p2 + $x * ($p3 + $x * $p4)))}]
        set slope [expr {$p1 + $x * (2 * $p2 + $x * (3 * $p3 + $x * 4 * $p4))}]
        if {$slope == 0} {
            break
        }
        set step [expr {($share - $goal) / $slope}]
        set x [expr {$x - $step}]
        if {abs($step) < 1e-9} {
            set v [expr {[dict get $fit vc] + $x}]
            if {$v < [dict get $fit vlo] || $v > [dict get $fit vhi]} {
                break
            }
            return $v
        }
    }
    error [format "characterise: the band's curve does not reach %.4f GHz inside its fit" [expr {$freq / 1e9}]]
}

proc characterise::write_errors {file errors} {
    set f [open $file w]
    puts $f "time error"
    foreach pair $errors {
        puts $f [format "%.6e %.6e" {*}$pair]
    }
    close $f
}

# Settling of a phase error sequence {{t e} ...} about its final error, from the envelope of a
# damped pair and one real pole fitted to the errors fit_start to fit_end after its first edge
proc characterise::fitted_settle {errors final} {
    variable agree
    if {[llength $errors] < 4} {
        error "characterise: [llength $errors] phase errors, too few for a step response"
    }
    if {![string is double -strict $final] || [string match -nocase *n* $final]} {
        error "characterise: the final error \"$final\" is not a number"
    }
    set times [lmap pair $errors {lindex $pair 0}]
    set values [lmap pair $errors {expr {[lindex $pair 1] - $final}}]
    set t0 [lindex $times 0]
    set e0 [lindex $values 0]
    if {$e0 == 0} {
        error "characterise: the step starts with no phase error"
    }
    return [measure::envelope_settle $times $values $t0 [expr {$t0 + [dict get $agree fit_start]}] \
        [expr {$t0 + [dict get $agree fit_end]}] [expr {0.1 * abs($e0)}]]
}

# Whole transistor loop and the model of its band on the same phase step from one state, on
# the band that the logic's rule picks (edge middle) or on the one locking nearest the low or
# high end of the vctrl window.
#
# The sweep gives the band, its lock point and the AAC settled there on the oscillator alone.
# One run of the whole loop with the pump off gives its frequency at the sweep's point, and
# the band's fit is moved to make that frequency there (the oscillator's own deck runs 4-13
# MHz from the whole loop). The fit is taken about the lock point that the sweep's slope gives
# from the free run, because the loop locked 0.04-0.14 V below the sweep's point in agree at
# tt, ss and ff (commit bd83125 with the pump's 0.1 pF replica, bank and varactor extracted).
# The moved curve's 4.0 GHz point is the loop's lock point, and the model in lock on that
# curve gives the static error and the offsets of vcp and C1. Both loops are judged about that
# static error. The model starts from the transistors' first error and their vctrl, vcp and C1
# over the period before the step, so both carry the same set-up error; a transistor loop
# whose error still drifts before the step fails.
#
# The model's step is 5 ps, because the detector's bridge sees fb only at time points, and at
# 20 ps the tail stalled in steps of some 10 ps near the 10 % band (settling 696 against 584
# ns at ss, where 2 ps also gave 584 ns).
proc characterise::agree_bench {{edge middle}} {
    variable root
    variable agree
    variable target
    uplevel #0 [list source [file join $root bench loop.tcl]]
    set dir [env SIGNOFF_DIR]
    set started [clock milliseconds]
    set bench [expr {$edge eq "middle" ? "agree" : "agree_$edge"}]

    set state [loop::sweep $edge]
    loop::print_sweep $state
    if {$edge ne "middle"} {
        puts "middle_code = [dict get $state middle]"
    }

    # whole loop with the pump off at the sweep's point
    set mark [clock milliseconds]
    lassign [free_run $state [dict get $state vctrl] agree_free] free vfree
    set freeWall [expr {([clock milliseconds] - $mark) / 1000.0}]

    # band fit about the lock point that the sweep's slope gives from the free run, moved to
    # the free run; lock point and static error
    set mark [clock milliseconds]
    set vguess [lock_guess $vfree $free [dict get $state slope]]
    set fit [agree_fit [dict replace $state vctrl $vguess] $bench]
    set shifted [shift_curve $fit $vfree $free]
    set vlock [band_vctrl $shifted $target]
    set osdi [compile_model]
    lassign [model_static $shifted $osdi] static dvcp dzr
    set preset [dict create vlock $vlock vint [dict get $state vint] static $static \
        vcp [expr {$vlock + $dvcp}] zr [expr {$vlock + $dzr}]]
    set fitWall [expr {([clock milliseconds] - $mark) / 1000.0}]

    set mark [clock milliseconds]
    set step [transistor_step $state $preset]
    set loopWall [expr {([clock milliseconds] - $mark) / 1000.0}]
    set transistor [dict get $step errors]
    write_errors [file join $dir agree_transistor.txt] $transistor

    # model from the transistors' state before the step, as many periods as they ran
    set mark [clock milliseconds]
    lassign [lindex $transistor 0] tFirst eFirst
    set before [dict get $step before]
    set span [expr {max([dict get $step tstop] - $tFirst, ([dict get $agree fit_count] + 1) / $::model::fref) \
        + 2 / $::model::fref}]
    set opts [dict create title "agree: model at [env SIGNOFF_CORNER], band [dict get $state code]" \
        tstop $span maxstep 5e-12 osdi $osdi band 0 phase $eFirst vctrl [dict get $before vctrl] \
        vcp [dict get $before vcp] zr [dict get $before zr] \
        save {v(dphase) v(trun)} \
        after [list "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "wrdata model_step.txt v(dphase) v(trun)"]]
    simulate [model::deck $shifted $opts] model_step
    set data [measure::read_columns [file join $dir model_step.txt] {time v(dphase) v(trun)}]
    set model [model::phase_errors [dict get $data time] [dict get $data v(dphase)] [dict get $data v(trun)] 0]
    write_errors [file join $dir agree_model.txt] $model
    set modelWall [expr {([clock milliseconds] - $mark) / 1000.0}]

    set after [dict get $step after]
    set fStep [held_frequency [dict get $step held]]
    puts [format "free_ghz = %.5f" [expr {$free / 1e9}]]
    puts [format "free_vctrl_v = %.4f" $vfree]
    puts [format "fit_vctrl_v = %.4f" $vguess]
    puts [format "model_curve_shift_mhz = %.3f" [expr {([curve_frequency $fit $vfree] - $free) / 1e6}]]
    puts [format "preset_vint_v = %.4f" [dict get $preset vint]]
    puts [format "preset_vctrl_v = %.4f" $vlock]
    puts [format "step_vctrl_v = %.4f" [dict get $before vctrl]]
    puts [format "step_vcp_v = %.4f" [dict get $before vcp]]
    puts [format "step_c1_v = %.4f" [dict get $before zr]]
    puts [format "step_vint_v = %.4f" [dict get $before vint]]
    foreach {name key} {vctrl vctrl c1 zr vint vint} {
        puts [format "end_${name}_v = %.4f" [dict get $after $key]]
    }

    # vctrl and C1 are judged against the lock point that the step's frequency gives, since
    # the run ends inside 10 % of the step, not in lock; the AAC against its end value
    set vfinal [expr {[dict get $before vctrl] - ($fStep - $target) / [dict get $state slope]}]
    set offset [state_offset [dict filter $before key vctrl zr vint] \
        [dict create vctrl $vfinal zr $vfinal vint [dict get $after vint]]]
    set drift [expr {[measure::phase_drift [lmap pair [dict get $step held] {lindex $pair 1}]] / 10.0}]
    puts [format "lock_vctrl_v = %.4f" $vfinal]
    puts [format "step_state_off_pct = %.3f" $offset]
    puts [format "hold_drift_ps_period = %.2f" [expr {$drift * 1e12}]]
    puts [format "hold_mean_ps = %.2f" [expr {[final_error [dict get $step held] [dict get $agree final_count]] * 1e12}]]
    puts [format "step_first_ps = %.1f" [expr {$eFirst * 1e12}]]
    puts [format "step_offset_mhz = %.3f" [expr {($fStep - $target) / 1e6}]]

    # both loops about the model's static error; settling from the fitted envelope, with the
    # crossing of the 10 % band for the record
    puts [format "static_ps = %.2f" [expr {$static * 1e12}]]
    set figures {}
    foreach name {transistor model} {
        set f [step_figures [set $name] $static]
        set envelope [fitted_settle [set $name] $static]
        dict set f settle_cross [dict get $f settle]
        dict set f settle [dict get $envelope settle]
        lappend figures $f
        puts [format "${name}_peak_ns = %.2f" [expr {[dict get $f peak_time] * 1e9}]]
        puts [format "${name}_overshoot_pct = %.2f" [expr {[dict get $f overshoot] * 100}]]
        puts [format "${name}_settle_ns = %.2f" [expr {[dict get $f settle] * 1e9}]]
        puts [format "${name}_settle_cross_ns = %.2f" [expr {[dict get $f settle_cross] * 1e9}]]
        puts [format "${name}_fit_decay_ns = %.1f" [expr {[dict get $envelope decay] * 1e9}]]
        puts [format "${name}_fit_period_ns = %.1f" [expr {[dict get $envelope period] * 1e9}]]
        puts [format "${name}_fit_pole_ns = %.1f" [expr {[dict get $envelope pole] * 1e9}]]
        puts [format "${name}_fit_rms_ps = %.2f" [expr {[dict get $envelope rms] * 1e12}]]
    }
    lassign $figures t m
    set worst 0.0
    set worstCross 0.0
    foreach key {peak_time overshoot settle settle_cross} {
        set error [expr {100.0 * abs([dict get $m $key] - [dict get $t $key]) / [dict get $t $key]}]
        if {$key ne "settle_cross"} {
            set worst [expr {max($worst, $error)}]
        }
        if {$key ne "settle"} {
            set worstCross [expr {max($worstCross, $error)}]
        }
    }
    puts [format "step_err_cross_pct = %.2f" $worstCross]
    puts [format "step_err_pct = %.2f" $worst]
    puts [format "traj_rms_ps = %.2f" [expr {[trajectory_rms $transistor $static $model $static] * 1e12}]]

    puts [format "free_wall_s = %.0f" $freeWall]
    puts [format "fit_wall_s = %.0f" $fitWall]
    puts [format "loop_wall_s = %.0f" $loopWall]
    puts [format "loop_stop_ns = %.0f" [expr {[dict get $step tstop] * 1e9}]]
    puts [format "model_wall_s = %.0f" $modelWall]
    puts [format "bench_wall_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # a step from a loop that had not settled compares set-up as much as the model
    if {abs($drift) > [dict get $agree drift_limit]} {
        error [format "characterise: the transistors' error drifted %.2f ps a period before the step, more than %.1f ps" \
            [expr {$drift * 1e12}] [expr {[dict get $agree drift_limit] * 1e12}]]
    }
    if {$offset > [dict get $agree settled_pct]} {
        error [format "characterise: the transistor loop took the step %.2f %% away from its final vctrl, C1 or AAC state, more than %.1f %%" \
            $offset [dict get $agree settled_pct]]
    }
}

proc characterise::main {{bench {}} args} {
    switch -- $bench/$args {
        model/ {model_bench}
        agree/ {agree_bench}
        agree/low - agree/high {agree_bench $args}
        default {error "characterise: unknown bench \"[string trim "$bench $args"]\"; use model, agree, agree low or agree high"}
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
