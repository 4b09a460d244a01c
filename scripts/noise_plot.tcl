#!/usr/bin/env tclsh
# noise_plot: output phase noise by source from a jitter run, through gnuplot
#
#   tclsh scripts/noise_plot.tcl build/signoff/pll.sim.noise/spec/noise/ss/jitter_table.txt doc/phase_noise_ss.png

proc main {table png} {
    if {![file isfile $table]} {
        error "noise_plot: no such table: $table"
    }
    set f [open $table]
    set header [gets $f]
    set rows [read $f]
    close $f
    if {[lindex $header 0] ne "freq" || [llength $header] < 3} {
        error "noise_plot: $table does not start with a freq header"
    }
    foreach line [split [string trim $rows] \n] {
        if {[llength $line] != [llength $header]} {
            error "noise_plot: $table has a row of [llength $line] fields under [llength $header] names"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "noise_plot: $table has a non-numeric field \"$field\""
            }
        }
    }

    # parts summed by source, the name before the first underscore (vco_aac is vco)
    set sources {}
    foreach name [lrange $header 1 end] {
        set source [lindex [split $name _] 0]
        if {$source ni $sources} {
            lappend sources $source
        }
    }
    set data [file tempfile dat noise_plot.dat]
    foreach line [split [string trim $rows] \n] {
        set power [dict create]
        foreach source $sources {
            dict set power $source 0.0
        }
        foreach name [lrange $header 1 end] value [lrange $line 1 end] {
            dict set power [lindex [split $name _] 0] \
                [expr {[dict get $power [lindex [split $name _] 0]] + 10 ** ($value / 10.0)}]
        }
        set out [list [lindex $line 0]]
        foreach source $sources {
            lappend out [format %.3f [expr {10 * log10([dict get $power $source])}]]
        }
        puts $data $out
    }
    close $data

    set plots {}
    set column 2
    foreach source $sources {
        set style [expr {$source eq "total" ? "lw 2.5 lc rgb \"black\"" : "lw 1.5"}]
        lappend plots "\"$dat\" using 1:$column with lines $style title \"$source\""
        incr column
    }

    set script [file tempfile tmp noise_plot.gp]
    puts $script [join [list \
        "set terminal pngcairo noenhanced size 640,420 font \",10\"" \
        "set output \"$png\"" \
        "set title \"Output phase noise by source at ss, 125 C, 1.71 V\\nestimate from schematic sensitivities and device noise (noise bench, scripts/noise_plot.tcl)\" font \",9\"" \
        "set grid" \
        "set logscale x" \
        "set format x \"%.0e\"" \
        "set xlabel \"offset from 4 GHz (Hz)\"" \
        "set ylabel \"L(f) (dBc/Hz)\"" \
        "set yrange \[-170:-80\]" \
        "set key top right" \
        "plot [join $plots {, }]"] \n]
    close $script
    exec gnuplot $tmp
    file delete $tmp $dat
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/noise_plot.tcl TABLE PNG"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr $message
    exit 1
}
