#!/usr/bin/env tclsh
# cycles: ten reference cycles on transistors, started in lock with a small phase offset

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]

# The run is released at 6 ns and the dividers restart on the ref edge at 10 ns, so the
# first fb edge falls within 4 ns of the ref edge at 18 ns. We stop at 22 ns to read that
# latency, move every ref edge from 26 ns on so that fb comes late, and resume for ten
# reference cycles. This costs 8 ns more of the loop than starting the pump at 14 ns, but
# saves a separate 23 ns latency run.
#
# The pump is enabled at 10.5 ns, because its mirrors and matching loop take about 20 ns to
# deliver after pump_en. Enabled at 22 ns it moved almost nothing in the first two of the ten
# cycles. The one pulse it gives at 18 ns, on the restart latency, comes before the count.
#
# Steps are 5 ps, as in the sweep, so the loop starts at the frequency that the sweep found.
# At 2 ps the error fell by about 10 ps more in the first reference cycle at tt.
namespace eval cycles {
    # At 100 ps the ss run gave correction_sign = 1 even with UP and DN swapped at the
    # pump, because the oscillator's drift from the sweep took the error through zero.
    variable late 300e-12
    variable probe 22e-9
    variable opts {
        tstop 108e-9 tstart 25e-9 tstep 5e-12 maxstep 5e-12 t_run 6e-9 t_pump 10.5e-9 shift_at 23e-9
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

    # whole loop with the reference unshifted
    set opts [dict merge $cycles::opts [dict create \
        title "cycles: ten reference cycles at $::env(SIGNOFF_CORNER)" shift 0 probe $probe \
        save {v(ref_clk) v(xpll.fb) v(clk4g_p) v(clk4g_n) v(xpll.xlpf.zr) i(vdd) v(clk1g)} after {}]]
    set tstart [dict get $opts tstart]
    dict set opts tstart 0

    set started [clock milliseconds]
    set session [loop::session_open [loop::session_deck $opts $state] cycles]
    try {
        lassign [loop::restart_shift $session $opts $late [file join $dir cycles_latency.txt]] latency
        puts [format "latency_ps = %.1f" [expr {$latency * 1e12}]]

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
