# step_bound: the osc bench at 50 and 200 time steps a cycle, to bound the frequency bias of trap

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
cd $root

# steps a cycle and the step at 4 GHz
set steps {50 5p 200 1.25p}

# The osc deck fixes its step in the .tran line, so each run gets a copy with that line changed.
set chan [open bench/osc.sp r]
set deck [read $chan]
close $chan
set pattern {(?n)^\.tran\s+\S+\s+(\{tstop\})\s+0\s+\S+\s*$}
if {[regexp -all $pattern $deck] != 1} {
    puts stderr "step_bound: bench/osc.sp has no single \".tran STEP {tstop} 0 STEP\" line"
    exit 1
}

set out [file join $root build step_bound]
file mkdir $out
set results [dict create]
foreach {count step} $steps {
    regsub $pattern $deck ".tran $step \\1 0 $step" copy
    set chan [open [file join $out osc_$count.sp] w]
    puts -nonewline $chan $copy
    close $chan

    if {[catch {crossings::run bench/step_bound.toml osc_$count tt {}} result]} {
        puts stderr "step_bound: $result"
        exit 1
    }
    lassign $result figures seconds
    foreach name {f_ghz vpk_v} {
        if {![dict exists $figures $name]} {
            puts stderr "step_bound: the run at $count steps a cycle printed no $name"
            exit 1
        }
    }
    dict set results $count [dict create f [dict get $figures f_ghz] vpk [dict get $figures vpk_v] \
        seconds $seconds]
}

# bias of the coarse run against the fine one
set coarse [dict get $results 50]
set fine [dict get $results 200]
set lines {}
foreach count {50 200} {
    set run [dict get $results $count]
    lappend lines "f_ghz_$count = [dict get $run f]"
    lappend lines "vpk_v_$count = [dict get $run vpk]"
    lappend lines "wall_s_$count = [format %.1f [dict get $run seconds]]"
}
set bias [expr {100.0 * ([dict get $coarse f] / [dict get $fine f] - 1.0)}]
set swing [expr {1000.0 * ([dict get $coarse vpk] - [dict get $fine vpk])}]
lappend lines "f_bias_pct = [format %.4f $bias]"
lappend lines "vpk_diff_mv = [format %.2f $swing]"

set chan [open [file join $out step_bound.txt] w]
puts $chan "# osc bench at tt, code 13, vctrl 0.85 V, schematic, trap at 50 and 200 steps a cycle"
puts $chan [join $lines \n]
close $chan
puts [join $lines \n]
