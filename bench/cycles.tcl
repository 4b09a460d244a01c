#!/usr/bin/env tclsh
# cycles: ten reference cycles on transistors, started in lock with a small phase offset

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]

# The run is released at 6 ns and the dividers restart on the ref edge at 10 ns, so the
# first fb edge falls within 4 ns of the ref edge at 18 ns. We stop at 22 ns to read that
# latency, move every ref edge from 26 ns on so that fb comes late, and resume with the
# pump on for ten reference cycles. This costs 8 ns more of the loop than starting the
# pump at 14 ns, but saves a separate 23 ns latency run.
#
# Steps are 5 ps, as in the sweep, so the loop starts at the frequency that the sweep found.
# At 2 ps the error fell by about 10 ps more in the first reference cycle at tt.
namespace eval cycles {
    # At 100 ps the ss run gave correction_sign = 1 even with UP and DN swapped at the
    # pump, because the oscillator's drift from the sweep took the error through zero.
    variable late 300e-12
    variable probe 22e-9
    variable opts {
        tstop 108e-9 tstart 25e-9 tstep 5e-12 maxstep 5e-12 t_run 6e-9 t_pump 22e-9 shift_at 23e-9
    }
}

# rows of a wrdata file from time t0 on, header kept
proc cycles::trim {file t0} {
    set f [open $file]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] >= $t0} {
            lappend kept $line
        }
    }
    set f [open $file w]; puts $f [join $kept \n]; close $f
}

proc cycles::main {} {
    variable late
    variable probe
    set vdd [loop::env SIGNOFF_VDD]
    set dir [loop::env SIGNOFF_DIR]
    puts "run: ten reference cycles, whole transistor loop at $::env(SIGNOFF_CORNER), started in lock"
    set state [loop::sweep]
    loop::print_sweep $state

    # whole loop with the reference unshifted; the session runs it, so no run or quit in the deck
    set opts [dict merge $cycles::opts [dict create \
        title "cycles: ten reference cycles at $::env(SIGNOFF_CORNER)" shift 0 \
        save {v(ref_clk) v(xpll.fb) v(clk4g_p) v(clk4g_n) v(xpll.xlpf.zr) i(vdd) v(clk1g)} after {}]]
    set tstart [dict get $opts tstart]
    dict set opts tstart 0
    set deck [loop::deck $opts $state]
    regsub -all -line {^(run|quit)$} $deck {} deck
    # KLU takes about a third off the whole loop's run time against ngspice's default solver
    regsub -line {^\.options method=trap$} $deck {.options method=trap klu} deck

    set started [clock milliseconds]
    set session [loop::session_open $deck cycles]
    try {
        # restart latency, up to the first fb edge after the release
        loop::session_do $session "stop when time > $probe"
        loop::session_do $session "run"
        set now [loop::session_value $session "time\[length(time)-1\]"]
        if {$now < $probe} {
            error "cycles: the run stopped at $now s, before $probe s"
        }
        loop::session_do $session "let ref = v(ref_clk)"
        loop::session_do $session "let fb = v(xpll.fb)"
        loop::session_do $session "wrdata [file join $dir cycles_latency.txt] ref fb"
        set data [measure::read_columns [file join $dir cycles_latency.txt] {time ref fb}]
        set times [dict get $data time]
        set refEdges [measure::crossings $times [dict get $data ref] [expr {$vdd / 2.0}] rise]
        set fbEdges [measure::crossings $times [dict get $data fb] [expr {$vdd / 2.0}] rise]
        set latency [measure::first_edge_error $refEdges $fbEdges [dict get $opts t_run]]
        puts [format "latency_ps = %.1f" [expr {$latency * 1e12}]]

        # The moved edges must all lie ahead of the stop. Points up to the stop stay as they
        # were, so ngspice's chain of source breakpoints carries on across the change.
        set shift [expr {$latency - $late}]
        set unshifted [loop::ref_pwl $vdd [dict get $opts tstop] [dict get $opts shift_at] 0]
        set shifted [loop::ref_pwl $vdd [dict get $opts tstop] [dict get $opts shift_at] $shift]
        foreach {t0 v0} $unshifted {t v} $shifted {
            if {$t != $t0} {
                if {$t <= $now} {
                    error "cycles: latency [format %.0f [expr {$latency * 1e12}]] ps moves a ref edge behind the stop at $now s"
                }
                break
            }
        }
        set inverted {}
        foreach {t v} $shifted {
            lappend inverted $t [expr {$vdd - $v}]
        }
        loop::session_do $session "alter @vrefsrc\[pwl\] = \[ [join $inverted { }] \]"

        # ten cycles with the pump on
        loop::session_do $session "delete all"
        loop::session_do $session "resume"
        set now [loop::session_value $session "time\[length(time)-1\]"]
        if {$now < [dict get $opts tstop] * 0.999} {
            error "cycles: the run ended at $now s, short of [dict get $opts tstop] s"
        }
        foreach command [list "let ref = v(ref_clk)" "let fb = v(xpll.fb)" \
                             "let vco = v(clk4g_p) - v(clk4g_n)" "let vc1 = v(xpll.xlpf.zr)" \
                             "let idd = -i(vdd)" "let clk1g = v(clk1g)" \
                             "linearize ref fb vco vc1 idd clk1g" \
                             "wrdata [file join $dir cycles.txt] ref fb vco vc1 idd clk1g"] {
            loop::session_do $session $command
        }
    } finally {
        loop::session_close $session
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    cycles::trim [file join $dir cycles.txt] $tstart

    puts [format "wall_s = %.0f" $wall]
    puts [format "bench_wall_s = %.0f" [expr {[dict get $state wall] + $wall}]]
    puts -nonewline [exec tclsh [file join $::here cycles_post.tcl] [file join $dir cycles.txt]]
}

if {[catch cycles::main message]} {
    puts stderr $message
    exit 1
}
