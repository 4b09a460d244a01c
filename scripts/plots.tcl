#!/usr/bin/env tclsh
# plots: tuning curves and lock transient for the datasheet, through gnuplot
#
#   tclsh scripts/plots.tcl tuning TABLE doc/tuning_tt.png
#   tclsh scripts/plots.tcl lock LOCK.TXT VDD doc/lock_tt.png

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# common terminal and title lines, then the plot's own
proc gnuplot {png title script} {
    set f [file tempfile tmp plot.gp]
    puts $f "set terminal pngcairo noenhanced size 640,420 font \",10\""
    puts $f "set output \"$png\""
    puts $f "set title \"$title\""
    puts $f "set grid"
    puts $f $script
    close $f
    exec gnuplot $tmp
    file delete $tmp
}

# TABLE holds rows "code vctrl f_ghz"
proc tuning {table png {title "Tuning at tt, 27 C, every code at both window ends (vco bench, extracted bank and varactor)"}} {
    set data [measure::read_columns $table {code vctrl f_ghz}]
    set bands [dict create]
    foreach code [dict get $data code] v [dict get $data vctrl] f [dict get $data f_ghz] {
        dict lappend bands [expr {int($code)}] "$v $f"
    }
    set dat [file tempfile tmp tuning.dat]
    foreach code [lsort -integer [dict keys $bands]] {
        puts $dat "# code $code"
        foreach row [dict get $bands $code] {puts $dat $row}
        puts $dat "\n"
    }
    close $dat
    gnuplot $png $title [string map [list @DAT@ $tmp] {
        set xlabel "vctrl (V)"
        set ylabel "frequency (GHz)"
        set key off
        set arrow from 0.35,4.0 to 1.35,4.0 nohead dashtype 2
        plot "@DAT@" using 1:2 with linespoints pointsize 0.4
    }]
    file delete $tmp
}

proc lock {lockFile vdd png {title "Lock at tt, 27 C (settling run: model/vco.va fitted at tt, the rest schematic)"}} {
    set data [measure::read_columns $lockFile {time ref fb vctrl}]
    lassign [measure::paired_errors $data [expr {$vdd / 2.0}]] refEdges errors
    set dat [file tempfile tmp lock.dat]
    # edges before the pump is enabled (14 ns in the lock bench) are not compared
    foreach t $refEdges e $errors {
        if {$t < 15e-9} continue
        puts $dat [format "%.6f %.3f %.5f" [expr {$t * 1e6}] [expr {$e * 1e12}] \
            [measure::value_at [dict get $data time] [dict get $data vctrl] $t]]
    }
    close $dat
    gnuplot $png $title [string map [list @DAT@ $tmp] {
        set xlabel "time (us)"
        set ylabel "phase error fb - ref (ps)"
        set y2label "vctrl (V)"
        set ytics nomirror
        set y2tics
        plot "@DAT@" using 1:2 axes x1y1 with lines title "phase error", \
             "@DAT@" using 1:3 axes x1y2 with lines title "vctrl"
    }]
    file delete $tmp
}

set usage "usage: plots.tcl tuning TABLE PNG | lock LOCK.TXT VDD PNG"
switch -- [lindex $argv 0] {
    tuning { if {[llength $argv] != 3} {puts stderr $usage; exit 2}; tuning {*}[lrange $argv 1 end] }
    lock { if {[llength $argv] != 4} {puts stderr $usage; exit 2}; lock {*}[lrange $argv 1 end] }
    default { puts stderr $usage; exit 2 }
}
