# This script generated osc_sine.txt and osc_garbled.txt here (tclsh tests/cases/make_osc_cases.tcl).

set folder [file dirname [info script]]

# differential tank voltage at 5 ps steps: 4.0 GHz to 5 ns, then 3.9 GHz to 10 ns, phase continuous;
# the second column is a slow ramp standing in for the AAC state
proc write_sine {path} {
    set out [open $path w]
    puts $out " time              vd                vint"
    set pi [expr {acos(-1)}]
    set phase 0.3
    set t 0.0
    set step 5e-12
    for {set i 0} {$i <= 2000} {incr i} {
        set f [expr {$t < 5e-9 ? 4.0e9 : 3.9e9}]
        puts $out [format " %.10e  %.10e  %.10e" $t [expr {0.8 * sin($phase)}] [expr {0.5 + 1e6 * $t}]]
        set phase [expr {$phase + 2 * $pi * $f * $step}]
        set t [expr {$t + $step}]
    }
    close $out
}

write_sine [file join $folder osc_sine.txt]

# the same file with one field cut short, as a crashed run leaves it
set in [open [file join $folder osc_sine.txt]]
set lines [split [string trimright [read $in]] \n]
close $in
set out [open [file join $folder osc_garbled.txt] w]
puts $out [join [lrange $lines 0 600] \n]
puts $out " 3.0000000000e-09  3.1e"
close $out
