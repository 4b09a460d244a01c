#!/usr/bin/env tclsh
# lock: the whole transistor loop from preset codes and vctrl, started with a phase error

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here lock_post.tcl]

proc main {} {
    set dir [loop::env SIGNOFF_DIR]
    set vdd [loop::env SIGNOFF_VDD]
    set tstop 1.5e-6

    # dividers released on the ref edge at 10 ns; later ref edges move so that fb starts 1 ns late
    set opts [dict create title "lock: whole transistor loop at $::env(SIGNOFF_CORNER)" \
        tstop $tstop tstart 0 tstep 10e-12 maxstep 5e-12 t_run 6e-9 t_pump 14e-9 shift_at 15e-9 shift [loop::offset 1e-9] \
        save {v(ref_clk) v(xpll.fb) v(xpll.vctrl) v(xpll.xaac.vint)} \
        after [list "let ref = v(ref_clk)" "let fb = v(xpll.fb)" "let vctrl = v(xpll.vctrl)" \
                   "let vaac = v(xpll.xaac.vint)" \
                   "linearize ref fb vctrl vaac" "wrdata lock.txt ref fb vctrl vaac"]]
    set wall [loop::simulate [loop::deck $opts] lock]

    set data [measure::read_columns [file join $dir lock.txt] {time ref fb vctrl vaac}]
    lassign [measure::paired_errors $data [expr {$vdd / 2.0}]] refEdges errors
    if {[llength $errors] < 20} {
        error "lock: only [llength $errors] paired reference edges in the run"
    }
    puts [format "init_err_ps = %.1f" [expr {[lindex $errors 1] * 1e12}]]

    # a run that has not settled still prints its error, and the reason goes to stderr
    set reason [lock_post::report $refEdges $errors]
    if {$reason ne ""} {
        puts stderr "lock: $reason"
    }
    set times [dict get $data time]
    puts [format "vctrl_final_v = %.4f" [measure::value_at $times [dict get $data vctrl] [lindex $times end]]]
    puts [format "vaac_final_v = %.4f" [measure::value_at $times [dict get $data vaac] [lindex $times end]]]
    puts [format "wall_s = %.0f" $wall]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
