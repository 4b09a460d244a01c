#!/usr/bin/env tclsh
# lock_post: phase error and settling of a lock run (columns time ref fb vctrl)

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval lock_post {}

# prints phase_err_ps, phase_drift_ps and settle_us from the paired errors; returns why the
# run has not settled, or "" when it has
proc lock_post::report {refEdges errors} {
    if {[llength $errors] < 10} {
        error "lock_post: [llength $errors] paired reference edges, ten are needed"
    }
    set lastTen [lrange $errors end-9 end]
    puts [format "phase_err_ps = %.3f" [expr {[measure::worst_abs $lastTen] * 1e12}]]
    puts [format "phase_drift_ps = %.3f" [expr {[measure::phase_drift $errors] * 1e12}]]
    if {[catch {measure::settle_time $refEdges $errors 20e-12} settle]} {
        return $settle
    }
    puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
    return ""
}

# Edges, errors and figures of a lock bench's waveform (columns time ref fb vctrl, and more):
# prints init_err_ps, the report's figures and vctrl_final_v. Returns {data vctrl reason}.
proc lock_post::judge {name file columns vdd} {
    set data [measure::read_columns $file $columns]
    lassign [measure::paired_errors $data [expr {$vdd / 2.0}]] refEdges errors
    if {[llength $errors] < 20} {
        error "$name: only [llength $errors] paired reference edges in the run"
    }
    puts [format "init_err_ps = %.1f" [expr {[lindex $errors 1] * 1e12}]]

    # a run that has not settled still prints its error, and the caller gives the reason
    set reason [lock_post::report $refEdges $errors]
    set times [dict get $data time]
    set vctrl [measure::value_at $times [dict get $data vctrl] [lindex $times end]]
    puts [format "vctrl_final_v = %.4f" $vctrl]
    return [list $data $vctrl $reason]
}

# the logic's window leaves vctrl within 0.125 V and the comparator's 20 mV of vmid
proc lock_post::window_check {name vctrl code vstart chooser} {
    set limit [expr {$band::half_window + 0.02}]
    if {abs($vctrl - $band::vmid) > $limit} {
        error [format "%s: settled vctrl %.3f V is outside vmid %.3f V +- %.3f V; the %s chose band %d for %.3f V" \
            $name $vctrl $band::vmid $limit $chooser $code $vstart]
    }
}

proc lock_post::main {argv} {
    if {[llength $argv] > 0} {
        set file [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) lock.txt]
    } else {
        error "lock_post: give the waveform file, or set SIGNOFF_DIR"
    }
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "lock_post: SIGNOFF_VDD must hold the supply in volts"
    }
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]

    set data [measure::read_columns $file {time ref fb vctrl}]
    lassign [measure::paired_errors $data $level] refEdges errors
    set reason [lock_post::report $refEdges $errors]
    if {$reason ne ""} {
        error $reason
    }
}

# run as a script; bench/lock.tcl sources it for lock_post::report
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lock_post::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
