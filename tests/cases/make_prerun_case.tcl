# This script generated prerun.txt here (tclsh tests/cases/make_prerun_case.tcl).

set folder [file dirname [info script]]

# A 60 ns AAC pre-run of one copy at 25 ps steps: a 4.0 GHz tank of 0.9 V peak, vint rising
# towards 0.45 V and vdet falling towards 0.25 V, both with a 150 ns time constant.
set out [open [file join $folder prerun.txt] w]
puts $out " time              vd_a              vint_a            vdet_a"
set pi [expr {acos(-1)}]
for {set i 0} {$i <= 2400} {incr i} {
    set t [expr {$i * 25e-12}]
    set slow [expr {exp(-$t / 150e-9)}]
    puts $out [format " %.10e  %.10e  %.10e  %.10e" $t [expr {0.9 * sin(2 * $pi * 4.0e9 * $t + 0.3)}] \
        [expr {0.45 - 0.2 * $slow}] [expr {0.25 + 0.04 * $slow}]]
}
close $out
