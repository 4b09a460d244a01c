#!/usr/bin/env tclsh
# cycles: ten reference cycles on transistors, started in lock with a small phase offset

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]

proc main {} {
    puts "run: ten reference cycles, whole transistor loop at $::env(SIGNOFF_CORNER), started in lock"
    set state [loop::sweep]
    loop::print_sweep $state

    # the pump turns on at 14 ns; ten reference cycles follow from the edge at 18 ns, fb 100 ps late
    set opts [dict create title "cycles: ten reference cycles at $::env(SIGNOFF_CORNER)" \
        tstop 100e-9 tstart 17e-9 tstep 2e-12 maxstep 2e-12 t_run 6e-9 t_pump 14e-9 shift_at 15e-9 shift 0 \
        save {v(ref_clk) v(xpll.fb) v(clk4g_p) v(clk4g_n) v(xpll.xlpf.zr) i(vdd) v(clk1g)} \
        after [list "let ref = v(ref_clk)" "let fb = v(xpll.fb)" "let vco = v(clk4g_p) - v(clk4g_n)" \
                   "let vc1 = v(xpll.xlpf.zr)" "let idd = -i(vdd)" "let clk1g = v(clk1g)" \
                   "linearize ref fb vco vc1 idd clk1g" \
                   "wrdata cycles.txt ref fb vco vc1 idd clk1g"]]
    lassign [loop::latency $opts $state cycles_latency] latency preWall
    puts [format "latency_ps = %.1f" [expr {$latency * 1e12}]]
    puts [format "latency_wall_s = %.0f" $preWall]
    dict set opts shift [expr {$latency - 100e-12}]
    set wall [loop::simulate [loop::deck $opts $state] cycles]
    puts [format "wall_s = %.0f" $wall]
    puts [format "bench_wall_s = %.0f" [expr {[dict get $state wall] + $preWall + $wall}]]
    puts -nonewline [exec tclsh [file join $::here cycles_post.tcl] [file join [loop::env SIGNOFF_DIR] cycles.txt]]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
