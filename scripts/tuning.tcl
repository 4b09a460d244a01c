#!/usr/bin/env tclsh
# tuning: settled frequency of every code at both vctrl window ends from the vco bench
#
#   tclsh scripts/tuning.tcl CORNER TABLE

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set corner [lindex $argv 0]
set table [lindex $argv 1]
if {[llength $argv] != 2} {
    puts stderr "usage: tuning.tcl CORNER TABLE"
    exit 2
}

# the nominal run at 27 C, in a folder of its own so that it leaves pll.sim.vco alone
set folder build/signoff/vco.tuning.$corner
if {[catch {exec signoff sim signoff/pll.toml vco --corner $corner --at temp=27 --samples 0 -j 1 \
        --out $folder 2>@1} text]} {
    puts stderr "tuning: the vco bench failed at $corner:\n$text"
    exit 1
}
set found [glob -nocomplain [file join $folder spec vco ${corner}_temp_27* vco_table.txt]]
if {[llength $found] != 1} {
    puts stderr "tuning: expected one vco_table.txt under $folder, found [llength $found]"
    exit 1
}

set data [measure::read_columns [lindex $found 0] {code vctrl_v f_ghz}]
set rows [llength [dict get $data code]]
if {$rows != 64} {
    puts stderr "tuning: [lindex $found 0] holds $rows points, not 32 codes at two vctrl levels"
    exit 1
}

file mkdir [file dirname $table]
set out [open $table w]
puts $out "code vctrl f_ghz"
foreach code [dict get $data code] vctrl [dict get $data vctrl_v] f [dict get $data f_ghz] {
    puts $out [format "%d %.2f %s" [expr {int($code)}] $vctrl $f]
}
close $out
