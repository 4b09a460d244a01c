#!/usr/bin/env tclsh
# pump_duty: the pump at the large duties of acquisition and of a stopped reference

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spice.tcl]
source [file join $here .. scripts pump_duty.tcl]

namespace eval pump_duty_bench {
    variable period 8e-9
    variable edge 100e-12

    # UP on for lead > 0, DN for lead < 0
    variable leads {2e-9 4e-9 7e-9 -2e-9 -4e-9 -7e-9}

    # 130 periods from the first pump edge, about 1.04 us, judged over the last 64 (0.51 us)
    variable periods 130
    variable judged 64
    variable tolerance 0.10
    variable ripple_bound 0.05
    variable vcp_window {0.35 1.35}

    # Up to 50 ps steps in every run, the nominal one too. At ss -40 C they put the nominal
    # and the DN 2 ns current 1.4 % and 1.5 % above 10 ps steps, so the error against nominal
    # moved by 0.1 %, in a third of the time. 200 ps steps moved the DN current by 4.5 %.
    variable step {5e-12 50e-12}
}

proc pump_duty_bench::header {title} {
    return [list "* $title" \
        ".include [spice::env SIGNOFF_HEADER]" \
        ".include [spice::env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2}] "" \
        "vdd vdd 0 [spice::env SIGNOFF_VDD]" "iiref vdd iref 20u" "ven en 0 [spice::env SIGNOFF_VDD]" ""]
}

# Source for a kit inverter whose output rises at each of the edges and stays high half a period
proc pump_duty_bench::clock_pwl {vdd edges} {
    variable period
    variable edge
    set points [list 0 $vdd]
    foreach t $edges {
        lappend points [expr {$t - $edge / 2}] $vdd [expr {$t + $edge / 2}] 0 \
            [expr {$t + $period / 2 - $edge / 2}] 0 [expr {$t + $period / 2 + $edge / 2}] $vdd
    }
    return "pwl([join $points { }])"
}

proc pump_duty_bench::drivers {vdd refEdges fbEdges} {
    return [list "* reference and feedback through kit inverters" \
        "vrefin refin 0 [pump_duty_bench::clock_pwl $vdd $refEdges]" \
        "vfbin fbin 0 [pump_duty_bench::clock_pwl $vdd $fbEdges]" \
        "xiref refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2" \
        "xifb fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2" \
        "xpfd vdd 0 ref fb en up upb dn dnb pfd" ""]
}

# Nominal pump current as the gain bench measures it at vcp 0.85 V: the charge of one period
# from 2 ns before the ref edge, at fb 1 ns late, on time and 1 ns early. The three leads
# run in one transient, four periods each, and the last period of each is read.
proc pump_duty_bench::nominal {} {
    variable period
    variable step
    set vdd [spice::env SIGNOFF_VDD]
    set dir [spice::env SIGNOFF_DIR]
    set refEdges {}
    set fbEdges {}
    set windows {}
    set k 0
    foreach lead {0 1e-9 -1e-9} {
        for {set i 0} {$i < 4} {incr i} {
            set t [expr {2e-9 + $k * $period}]
            lappend refEdges $t
            lappend fbEdges [expr {$t + $lead}]
            incr k
        }
        lappend windows [expr {$t - 2e-9}]
    }
    set tstop [expr {2e-9 + $k * $period}]

    lassign $step tstep maxstep
    set lines [pump_duty_bench::header "pump_duty: nominal current at [spice::env SIGNOFF_CORNER]"]
    lappend lines {*}[pump_duty_bench::drivers $vdd $refEdges $fbEdges] \
        "xcp vdd 0 up upb dn dnb iref en vcp cp" "vhold vcp 0 0.85" "" \
        ".options method=trap" ".tran $tstep $tstop 0 $maxstep" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save i(vhold)" "run" "let icp = i(vhold)" "wrdata pump_duty_nominal.txt icp" "quit" ".endc" ".end"
    set wall [dict get [spice::simulate [join $lines \n] pump_duty_nominal] wall]

    set data [measure::read_columns [file join $dir pump_duty_nominal.txt] {time icp}]
    set charges {}
    foreach t0 $windows {
        lappend charges [expr {[lindex [pump_duty::period_currents [dict get $data time] \
            [dict get $data icp] $t0 $period 1] 0] * $period}]
    }
    lassign $charges q0 qlate qearly
    return [dict create up [expr {($qlate - $q0) / 1e-9}] dn [expr {($q0 - $qearly) / 1e-9}] wall $wall]
}

# Detector, pump, filter and the varactor estimate on vctrl at one lead. A bench sink draws
# the nominal average current from vcp from the first pump edge on, so vcp keeps its place
# without a source on it, and the filter alone sets vcp's impedance.
proc pump_duty_bench::duty_deck {name lead sink tstart tstop} {
    variable period
    variable step
    set vdd [spice::env SIGNOFF_VDD]
    set refEdges {}
    set fbEdges {}
    for {set t 10e-9} {$t < $tstop} {set t [expr {$t + $period}]} {
        lappend refEdges $t
        lappend fbEdges [expr {$t + $lead}]
    }

    lassign $step tstep maxstep
    set lines [pump_duty_bench::header "pump_duty: lead $lead s at [spice::env SIGNOFF_CORNER]"]
    lappend lines {*}[pump_duty_bench::drivers $vdd $refEdges $fbEdges] \
        "* pump, filter, varactor estimate, and the sink that holds vcp" \
        "xcp vdd 0 up upb dn dnb iref en vcp_out cp" \
        "vprobe vcp_out vcp 0" \
        "xf vcp vctrl 0 lpf" \
        "cvar vctrl 0 0.5p" \
        "ihold vcp 0 pwl(0 0 $tstart 0 [expr {$tstart + 100e-12}] $sink)" \
        ".ic v(vcp)=0.85 v(vctrl)=0.85 v(xf.zr)=0.85" "" \
        ".options method=trap" ".tran $tstep $tstop 0 $maxstep" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(vcp) v(up) v(dn) i(vprobe)" "run" \
        "let vcp = v(vcp)" "let up = v(up)" "let dn = v(dn)" "let icp = i(vprobe)" \
        "wrdata $name.txt vcp up dn icp" "quit" ".endc" ".end"
    return [join $lines \n]
}

proc pump_duty_bench::run_case {lead nominal} {
    variable period
    variable periods
    variable judged
    variable tolerance
    variable ripple_bound
    variable vcp_window
    set dir [spice::env SIGNOFF_DIR]
    set vdd [spice::env SIGNOFF_VDD]
    set side [expr {$lead > 0 ? "up" : "dn"}]
    set ns [expr {round(abs($lead) * 1e9)}]
    set name pump_duty_${side}_${ns}ns

    # the first pump edge is ref for UP and fb for DN
    set tstart [expr {10e-9 + min($lead, 0.0)}]
    set tstop [expr {$tstart + $periods * $period}]
    set expected [expr {$nominal * $lead / $period}]
    set wall [dict get [spice::simulate \
        [pump_duty_bench::duty_deck $name $lead $expected $tstart $tstop] $name] wall]

    set data [measure::read_columns [file join $dir $name.txt] {time vcp up dn icp}]
    set times [dict get $data time]

    # periods from 2 ns before a ref edge, as in the nominal run
    set last [expr {10e-9 + floor(($tstop - 10e-9 - 6e-9) / $period) * $period}]
    set t0 [expr {$last - 2e-9 - ($judged - 1) * $period}]
    set currents [pump_duty::period_currents $times [dict get $data icp] $t0 $period $judged]
    set verdict [pump_duty::judge $currents $expected $tolerance $ripple_bound]

    # vcp over the whole run from the first edge, and the switch's on time over the judged periods
    set vcpLow Inf
    set vcpHigh -Inf
    foreach t $times v [dict get $data vcp] {
        if {$t >= $tstart} {
            set vcpLow [expr {min($vcpLow, $v)}]
            set vcpHigh [expr {max($vcpHigh, $v)}]
        }
    }
    set t1 [expr {$t0 + $judged * $period}]
    set onTime [expr {[measure::mean $times [dict get $data $side] $t0 $t1] / $vdd * $period}]

    lassign $vcp_window vcpMin vcpMax
    set inside [expr {$vcpLow >= $vcpMin && $vcpHigh <= $vcpMax}]
    set pass [expr {[dict get $verdict settled] && [dict get $verdict steady] && $inside}]
    set case ${side}_${ns}ns
    puts [format "on_ns_%s = %.3f" $case [expr {$onTime * 1e9}]]
    puts [format "nominal_ua_%s = %.2f" $case [expr {$expected * 1e6}]]
    puts [format "mean_ua_%s = %.2f" $case [expr {[dict get $verdict mean] * 1e6}]]
    puts [format "error_pct_%s = %.2f" $case [expr {[dict get $verdict error] * 100}]]
    puts [format "p2p_pct_%s = %.2f" $case [expr {[dict get $verdict ripple] * 100}]]
    puts [format "vcp_min_v_%s = %.3f" $case $vcpLow]
    puts [format "vcp_max_v_%s = %.3f" $case $vcpHigh]
    puts [format "pass_%s = %d" $case $pass]
    return [dict create pass $pass wall $wall error [dict get $verdict error] ripple [dict get $verdict ripple]]
}

proc pump_duty_bench::main {} {
    variable leads
    set nominal [pump_duty_bench::nominal]
    set wall [dict get $nominal wall]
    puts [format "gain_up_ua_at_0.85 = %.2f" [expr {[dict get $nominal up] * 1e6}]]
    puts [format "gain_dn_ua_at_0.85 = %.2f" [expr {[dict get $nominal dn] * 1e6}]]

    set failed {}
    set worstError 0.0
    set worstRipple 0.0
    foreach lead $leads {
        set gain [dict get $nominal [expr {$lead > 0 ? "up" : "dn"}]]
        if {$gain <= 0} {
            error "pump_duty: nominal gain [expr {$gain * 1e6}] uA is not positive"
        }
        set result [pump_duty_bench::run_case $lead $gain]
        set wall [expr {$wall + [dict get $result wall]}]
        set worstError [expr {max($worstError, abs([dict get $result error]))}]
        set worstRipple [expr {max($worstRipple, [dict get $result ripple])}]
        if {![dict get $result pass]} {
            lappend failed [format "%s %.0f ns" [expr {$lead > 0 ? "UP" : "DN"}] [expr {abs($lead) * 1e9}]]
        }
    }
    puts [format "worst_error_pct = %.2f" [expr {$worstError * 100}]]
    puts [format "worst_p2p_pct = %.2f" [expr {$worstRipple * 100}]]
    puts "cases_failed = [llength $failed]"
    puts [format "wall_s = %.0f" $wall]
    if {[llength $failed] > 0} {
        error "pump_duty: failed at [join $failed {, }]"
    }
}

if {[catch pump_duty_bench::main message]} {
    puts stderr $message
    exit 1
}
