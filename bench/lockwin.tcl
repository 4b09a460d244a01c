#!/usr/bin/env tclsh
# lockwin: the lock window with its kit cells extracted from the kit's layout

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spice.tcl]
source [file join $here .. scripts lockwin.tcl]

# Steps of at most 10 ps: against 5 ps they moved no flag and the clock pulses by 1 ps at tt,
# in half the time.
namespace eval lockwin_bench {
    variable period 8e-9
    variable first 4e-9
    variable edge 50e-12

    # Held cycles: UP or DN held high across one sampling point, ref's or fb's, each flop in
    # turn. fb runs 3 ns behind ref here, so the two sampling points are apart.
    variable cycles 15
    variable fb_delay 3e-9
    variable events {3 ref up 6 fb up 9 ref dn 12 fb dn}
    variable held {ref {-0.5e-9 2.0e-9} fb {2.5e-9 5.0e-9}}
    variable check 6.5e-9

    # detector cases, fb late positive; a locked cycle stays clean and 200 ps either way
    # is flagged
    variable leads {0 100e-12 -100e-12 200e-12 -200e-12}
    variable caught 200e-12
}

# The kit cells of the netlist, each from its extraction in build/kitcells (make kitcells).
# They come ahead of the netlist, because ngspice keeps the first of two equal .subckt names.
proc lockwin_bench::extracted_cells {} {
    set f [open [spice::env SIGNOFF_NETLIST]]
    set text [read $f]
    close $f
    set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]]
    if {[llength $names] == 0} {
        error "lockwin: the netlist names no kit cell"
    }
    set lines {}
    foreach name $names {
        set path [file normalize [file join build kitcells $name.spice]]
        if {![file isfile $path]} {
            error "lockwin: no extraction of $name in build/kitcells (make kitcells)"
        }
        lappend lines ".include $path"
    }
    return $lines
}

proc lockwin_bench::header {title} {
    return [list "* $title" {*}[lockwin_bench::extracted_cells] \
        ".include [spice::env SIGNOFF_HEADER]" \
        ".include [spice::env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2}] "" \
        "vdd vdd 0 [spice::env SIGNOFF_VDD]" \
        "vbench vbench 0 [spice::env SIGNOFF_VDD]" ""]
}

# Input of a kit inverter whose output is high over each {start stop}
proc lockwin_bench::pulses_pwl {vdd spans} {
    variable edge
    set points [list 0 $vdd]
    foreach span $spans {
        lassign $span start stop
        lappend points $start $vdd [expr {$start + $edge}] 0 $stop 0 [expr {$stop + $edge}] $vdd
    }
    return "pwl([join $points { }])"
}

proc lockwin_bench::clock_spans {offset count} {
    variable period
    variable first
    set spans {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $offset + $k * $period}]
        lappend spans [list $t [expr {$t + $period / 2}]]
    }
    return $spans
}

# UP and DN held across the sampling points of known cycles; wrong flags over the checks
proc lockwin_bench::held {} {
    variable period
    variable first
    variable cycles
    variable fb_delay
    variable events
    variable held
    variable check
    set vdd [spice::env SIGNOFF_VDD]
    set dir [spice::env SIGNOFF_DIR]

    set spans {up {} dn {}}
    set marked [lrepeat $cycles 0]
    foreach {k side signal} $events {
        set t [expr {$first + $k * $period}]
        lassign [dict get $held $side] from to
        dict lappend spans $signal [list [expr {$t + $from}] [expr {$t + $to}]]
        lset marked $k 1
    }

    set tstop [expr {$first + $cycles * $period}]
    set lines [lockwin_bench::header "lockwin: UP and DN held on known cycles"]
    lappend lines "* ref, fb, UP and DN through kit inverters" \
        "vrefin refin 0 [pulses_pwl $vdd [clock_spans 0 $cycles]]" \
        "vfbin fbin 0 [pulses_pwl $vdd [clock_spans $fb_delay $cycles]]" \
        "vupin upin 0 [pulses_pwl $vdd [dict get $spans up]]" \
        "vdnin dnin 0 [pulses_pwl $vdd [dict get $spans dn]]" \
        "xiref refin 0 0 vbench vbench ref sky130_fd_sc_hd__inv_2" \
        "xifb fbin 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2" \
        "xiup upin 0 0 vbench vbench up sky130_fd_sc_hd__inv_2" \
        "xidn dnin 0 0 vbench vbench dn sky130_fd_sc_hd__inv_2" \
        "xwin vdd 0 up dn ref fb late lockwin" \
        "xload late 0 0 vdd vdd lateb sky130_fd_sc_hd__inv_1" \
        "cw_up up 0 3f" "cw_dn dn 0 3f" "cw_ref ref 0 10f" "cw_fb fb 0 10f" "" \
        ".options method=trap klu" ".tran 10p $tstop 0 10p" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" "run" "wrdata held.txt v(late) v(xwin.refd) v(xwin.fbd)" ".endc" ".end"
    spice::simulate [join $lines \n] held

    # A cycle's flag is read late in that cycle and lasts into the next one
    set data [measure::read_columns [file join $dir held.txt] {time v(late) v(xwin.refd) v(xwin.fbd)}]
    set times [dict get $data time]
    set checks {}
    set expected {}
    for {set k 2} {$k < $cycles} {incr k} {
        lappend checks [expr {$first + $k * $period + $check}]
        lappend expected [expr {[lindex $marked $k] || [lindex $marked [expr {$k - 1}]]}]
    }
    set seen [lockwin::levels $times [dict get $data v(late)] [expr {$vdd / 2}] $checks]
    puts "flags_expected = [tcl::mathop::+ {*}$expected]"
    puts "flags_seen = [tcl::mathop::+ {*}$seen]"
    puts "flag_errors = [lockwin::flag_errors $expected $seen]"
    set pulses {}
    foreach clock {v(xwin.refd) v(xwin.fbd)} {
        lappend pulses {*}[lockwin::pulse_min $times [dict get $data $clock] [expr {$vdd / 2}]]
    }
    return $pulses
}

# The detector and pump as the top wires them, at each lead of fb: is the cycle flagged?
proc lockwin_bench::detector {} {
    variable period
    variable first
    variable leads
    variable caught
    set vdd [spice::env SIGNOFF_VDD]
    set dir [spice::env SIGNOFF_DIR]
    set count 4
    set tstop [expr {$first + $count * $period}]

    set lines [lockwin_bench::header "lockwin: detector and pump at fb leads"]
    lappend lines ".param lead = 0" "iiref vdd iref 20u" \
        "vrefin refin 0 pulse($vdd 0 $first $lockwin_bench::edge $lockwin_bench::edge [expr {$period / 2}] $period)" \
        "vfbin fbin 0 pulse($vdd 0 {$first + lead} $lockwin_bench::edge $lockwin_bench::edge [expr {$period / 2}] $period)" \
        "xiref refin 0 0 vbench vbench ref sky130_fd_sc_hd__inv_2" \
        "xifb fbin 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2" \
        "xpfd vdd 0 ref fb vbench up upb dn dnb pfd" \
        "xcp vdd 0 up upb dn dnb iref vbench vcp cp" \
        "vhold vcp 0 0.85" \
        "xwin vdd 0 up dn ref fb late lockwin" \
        "xload late 0 0 vdd vdd lateb sky130_fd_sc_hd__inv_1" \
        "cw_up up 0 3f" "cw_dn dn 0 3f" "cw_ref ref 0 10f" "cw_fb fb 0 10f" "" \
        ".options method=trap klu" ".tran 10p $tstop 0 10p" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    set index 0
    foreach lead $leads {
        lappend lines "alterparam lead = $lead" "reset" "run" \
            "wrdata lead$index.txt v(late) v(ref) v(up) v(dn) v(xwin.refd) v(xwin.fbd)"
        incr index
    }
    lappend lines ".endc" ".end"
    spice::simulate [join $lines \n] detector

    # late over the last two cycles; the sampling point against a locked cycle's pulses
    set from [expr {$first + ($count - 2) * $period}]
    set errors 0
    set pulses {}
    set flagged {}
    set index 0
    foreach lead $leads {
        set data [measure::read_columns [file join $dir lead$index.txt] \
            {time v(late) v(ref) v(up) v(dn) v(xwin.refd) v(xwin.fbd)}]
        set times [dict get $data time]
        set flag [lockwin::steady $times [dict get $data v(late)] [expr {$vdd / 2}] $from $tstop]
        puts [format "flag_lead_%s_ps = %s" [string map {- m} [format %.0f [expr {$lead * 1e12}]]] \
            [expr {$flag eq "mixed" ? 0.5 : $flag}]]
        if {$lead == 0 && $flag ne "0"} {
            incr errors
        }
        if {abs($lead) >= $caught - 1e-15 && $flag ne "1"} {
            incr errors
        }
        if {$flag eq "1"} {
            lappend flagged $lead
        }
        if {$lead == 0} {
            set half [expr {$vdd / 2}]
            set edge [lindex [measure::crossings $times [dict get $data v(ref)] $half rise] end]
            set sample [lindex [measure::crossings $times [dict get $data v(xwin.refd)] $half rise] end]
            set ends {}
            foreach signal {v(up) v(dn)} {
                lappend ends [lindex [measure::crossings $times [dict get $data $signal] $half fall] end]
            }
            puts [format "sample_ps = %.1f" [expr {($sample - $edge) * 1e12}]]
            puts [format "margin_ps = %.1f" [expr {($sample - [tcl::mathfunc::max {*}$ends]) * 1e12}]]
        }
        foreach clock {v(xwin.refd) v(xwin.fbd)} {
            lappend pulses {*}[lockwin::pulse_min $times [dict get $data $clock] [expr {$vdd / 2}]]
        }
        incr index
    }
    puts "sign_errors = $errors"
    return $pulses
}

proc lockwin_bench::main {} {
    puts "run: lockwin at $::env(SIGNOFF_CORNER), $::env(SIGNOFF_VDD) V, $::env(SIGNOFF_TEMP) C, kit cells extracted from the kit's layout"
    set pulses [concat [held] [detector]]
    puts [format "clock_pulse_min_ns = %.3f" [expr {[tcl::mathfunc::min {*}$pulses] * 1e9}]]
}

if {[catch lockwin_bench::main message]} {
    puts stderr $message
    exit 1
}
