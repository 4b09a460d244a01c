#!/usr/bin/env tclsh
# bench_minutes: minutes of every bench's runs in a sign-off build folder

package require Tcl 8.6

namespace eval bench_minutes {}

# Every run that signoff starts leaves NAME.log.cmd as it starts and NAME.log when it ends, in
# a folder under .../spec/BENCH/. A run is one ngspice or one command, so its time between the
# two files is the core time it took while it had a core of its own.
proc bench_minutes::files {dir} {
    set found [glob -nocomplain -types f -directory $dir *.log.cmd]
    foreach sub [glob -nocomplain -types d -directory $dir *] {
        lappend found {*}[bench_minutes::files $sub]
    }
    return $found
}

# the path from root to the bench, with the spec folder left out: pll/swing, or a fault's
# copy such as pll/faults/lpf_r1_decade/.../model, or a fault's own run, pll/faults/NAME,
# or a drawn cell's runs, pll/cells/bank or pll/faults/NAME/cells/bank, or a whole-layout
# check, bank/drc
proc bench_minutes::label {root file} {
    set parts [file split [string range [file dirname $file] [string length $root] end]]
    set parts [lsearch -all -inline -not -exact $parts /]
    set at [lsearch -exact -all $parts spec]
    if {$at eq "" || [lindex $at end] + 1 >= [llength $parts]} {
        # a fault's own run, such as the patch and build, sits in faults/NAME
        set fault [lsearch -exact $parts faults]
        if {$fault >= 0 && $fault + 2 == [llength $parts]} {
            return [join $parts /]
        }
        # a whole-layout check of a configuration, such as bank/drc
        if {[llength $parts] == 2} {
            return [join $parts /]
        }
        # a drawn cell's extraction and comparison sit in cells/CELL, and in a fault's copy
        # in faults/NAME/run/cells/CELL, which counts as faults/NAME/cells/CELL
        set cells [lsearch -exact $parts cells]
        # signoff compares the given netlist in cells/CELL/given, which counts as the cell's
        if {$cells >= 0 && $cells + 3 == [llength $parts] && [lindex $parts end] eq "given"} {
            set parts [lrange $parts 0 end-1]
        }
        if {$cells >= 0 && $cells + 2 == [llength $parts]} {
            if {$fault >= 0 && $cells == $fault + 3 && [lindex $parts $fault+2] eq "run"} {
                set parts [lreplace $parts $fault+2 $fault+2]
            }
            return [join $parts /]
        }
        error "bench_minutes: $file lies in no spec/BENCH folder"
    }
    set last [lindex $at end]
    return [join [concat [lrange $parts 0 $last-1] [lindex $parts $last+1]] /]
}

# dict of label -> seconds
proc bench_minutes::collect {root} {
    set root [file normalize $root]
    set runs [bench_minutes::files $root]
    if {[llength $runs] == 0} {
        error "bench_minutes: no run under $root"
    }
    set seconds [dict create]
    foreach cmd $runs {
        # a fault's run.log spans the copy's whole sign-off, whose runs count on their own
        if {[file tail $cmd] eq "run.log.cmd"
            && [file tail [file dirname [file dirname $cmd]]] eq "faults"} {
            continue
        }
        set log [string range $cmd 0 end-4]
        if {![file exists $log]} {
            error "bench_minutes: $cmd has no $log, so its run did not finish"
        }
        set took [expr {[file mtime $log] - [file mtime $cmd]}]
        if {$took < 0} {
            error "bench_minutes: $log is older than $cmd"
        }
        dict incr seconds [bench_minutes::label $root $cmd] $took
    }
    return $seconds
}

proc bench_minutes::report {seconds} {
    set lines {}
    set total 0
    foreach label [lsort [dict keys $seconds]] {
        set s [dict get $seconds $label]
        lappend lines [format "  %-48s %7.1f" $label [expr {$s / 60.0}]]
        incr total $s
    }
    lappend lines [format "  %-48s %7.1f" "sum of the runs" [expr {$total / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/bench_minutes.tcl BUILD_FOLDER"
        exit 2
    }
    if {[catch {bench_minutes::collect [lindex $argv 0]} seconds]} {
        puts stderr $seconds
        exit 1
    }
    puts "core-minutes of each bench's runs:"
    puts [bench_minutes::report $seconds]
}
