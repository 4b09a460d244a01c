#!/usr/bin/env tclsh
# lock_full: the whole transistor loop from the swept band and vctrl, started with a phase error

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here lock_post.tcl]

proc main {} {
    set dir [loop::env SIGNOFF_DIR]
    set vdd [loop::env SIGNOFF_VDD]
    # 1 us, about 0.3 us past the slowest settling seen (0.70 us at ff); the lock window
    # and window comparator took the whole loop from 483 to 893 devices
    set tstop 1.0e-6
    set late 1e-9

    set state [loop::sweep]
    loop::print_sweep $state

    # dividers released on the ref edge at 10 ns; later ref edges move so that fb starts 1 ns late
    set opts [dict create title "lock_full: whole transistor loop at $::env(SIGNOFF_CORNER)" \
        tstop $tstop tstart 0 tstep 10e-12 maxstep 5e-12 t_run 6e-9 t_pump 14e-9 shift_at 15e-9 shift 0 \
        save {v(ref_clk) v(xpll.fb) v(xpll.vctrl) v(xpll.xaac.vint)} \
        after [list "let ref = v(ref_clk)" "let fb = v(xpll.fb)" "let vctrl = v(xpll.vctrl)" \
                   "let vaac = v(xpll.xaac.vint)" \
                   "linearize ref fb vctrl vaac" "wrdata lock.txt ref fb vctrl vaac"]]
    lassign [loop::latency $opts $state lock_latency] latency preWall
    puts [format "latency_ps = %.1f" [expr {$latency * 1e12}]]
    puts [format "latency_wall_s = %.0f" $preWall]
    dict set opts shift [expr {$latency - $late}]
    set wall [loop::simulate [loop::deck $opts $state] lock]

    lassign [lock_post::judge lock_full [file join $dir lock.txt] {time ref fb vctrl vaac} $vdd] data vctrl reason
    set times [dict get $data time]
    puts [format "vaac_final_v = %.4f" [measure::value_at $times [dict get $data vaac] [lindex $times end]]]
    puts [format "wall_s = %.0f" $wall]
    puts [format "bench_wall_s = %.0f" [expr {[dict get $state wall] + $preWall + $wall}]]
    if {$reason ne ""} {
        puts stderr "lock_full: $reason"
    }
    lock_post::window_check lock_full $vctrl [dict get $state code] [dict get $state vctrl] sweep
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
