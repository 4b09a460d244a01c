#!/usr/bin/env tclsh
# tuning: runs the osc_tune bench over band codes at one corner and writes a table
#
#   tclsh scripts/tuning.tcl CORNER TABLE [CODE ...]

set corner [lindex $argv 0]
set table [lindex $argv 1]
set codes [lrange $argv 2 end]
if {$corner eq "" || $table eq ""} {
    puts stderr "usage: tuning.tcl CORNER TABLE \[CODE ...\]"
    exit 2
}
if {[llength $codes] == 0} {set codes {0 4 8 12 16 20 24 28 31}}

file mkdir [file dirname $table]
set out [open $table w]
puts $out "code vctrl f_ghz"
foreach code $codes {
    # a folder a code, so two tables can be made side by side
    set folder build/signoff/osc_tune.$corner.$code
    set text [exec signoff sim signoff/pll.toml osc_tune --corner $corner --at code=$code --out $folder 2>@1]
    set found 0
    foreach {- step f} [regexp -all -inline {f_ghz_(\d+)=([0-9.eE+-]+)} $text] {
        puts $out [format "%d %.2f %s" $code [expr {0.35 + 0.1 * $step}] $f]
        incr found
    }
    # vctrl steps 0.35 to 1.35 V in 0.1 V
    if {$found != 11} {
        close $out
        error "tuning: code $code gave $found of 11 frequencies:\n$text"
    }
}
close $out
