#!/usr/bin/env tclsh
# cycles_post: division ratio, correction sign, power and tap duty of a run started in lock

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

proc main {argv} {
    if {[llength $argv] > 0} {
        set file [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) cycles.txt]
    } else {
        error "cycles_post: give the waveform file, or set SIGNOFF_DIR"
    }
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "cycles_post: SIGNOFF_VDD must hold the supply in volts"
    }
    set vdd $::env(SIGNOFF_VDD)
    set level [expr {$vdd / 2.0}]

    set data [measure::read_columns $file {time ref fb vco vc1 idd clk1g}]
    set times [dict get $data time]
    set refEdges [measure::crossings $times [dict get $data ref] $level rise]
    set fbEdges [measure::crossings $times [dict get $data fb] $level rise]
    set vcoEdges [measure::crossings $times [dict get $data vco] 0.0 rise]
    if {[llength $refEdges] < 3} {
        error "cycles_post: $file holds [llength $refEdges] reference edges, three are needed"
    }

    # division ratio
    foreach count [measure::cycle_counts $vcoEdges [measure::mid_boundaries $vcoEdges $fbEdges]] {
        puts "ratio = $count"
    }

    # sign of the correction: mean of the first two paired errors against the change of the
    # integrating capacitor's voltage, which holds the pump's net charge; vctrl also carries
    # the proportional step of the last cycles' error
    lassign [measure::paired_errors $data $level] pairedEdges errors
    set initial [expr {[tcl::mathop::+ {*}[lrange $errors 0 1]] / double([llength [lrange $errors 0 1]])}]
    set vc1 [dict get $data vc1]
    set vFirst [measure::mean $times $vc1 [lindex $refEdges 0] [lindex $refEdges 1]]
    set vLast [measure::mean $times $vc1 [lindex $refEdges end-1] [lindex $refEdges end]]
    puts "correction_sign = [measure::correction_sign $initial [expr {$vLast - $vFirst}]]"

    # power and tap duty over whole reference periods
    set t0 [lindex $refEdges 0]
    set t1 [lindex $refEdges end]
    set power [measure::average_power $times [dict get $data idd] $vdd $t0 $t1]
    puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
    puts [format "tap_duty_pct = %.3f" [measure::duty $times [dict get $data clk1g] $level $t0 $t1]]
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
