# crossings: each block's shortest bench at the crossings of process, supply, temperature and passives

package require Tcl 8.6

namespace eval crossings {
    namespace export read_figures run

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config bench/crossings.toml
    variable corners {ss_cold ff_hot_low ff_rc_high ss_rc_low}

    # bench, its parameters (one run each), blocks it shows working
    variable runs {
        bias        {{}}               {bias}
        cp          {{}}               {cp}
        pfd         {{}}               {pfd cp}
        pump_lpf    {{}}               {lpf}
        pump_preset {{}}               {preset}
        preset_vmid {{}}               {preset bias}
        div_tspc    {{}}               {tspc_div2}
        divchain    {{}}               {vco_buf cml_div2 cml2cmos clk_buf restart tspc_div2}
        osc_gm      {code=0 code=31}   {vco_core coil varactor bank}
        osc         {code=0 code=31}   {vco_core coil varactor bank aac}
    }
}

# "name = number" lines of an ngspice log, as a dict in the order printed
proc crossings::read_figures {log} {
    if {![file isfile $log]} {
        error "crossings: no such log: $log"
    }
    set chan [open $log r]
    try {
        set text [read $chan]
    } finally {
        close $chan
    }

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set figures $name $value
        }
    }

    # ngspice marks a failed measure or a stopped run with these lines
    if {[regexp -line {^\s*Error|simulation\(s\) aborted} $text]} {
        error "crossings: $log reports a failed simulation"
    }
    if {[dict size $figures] == 0} {
        error "crossings: $log holds no figures"
    }
    return $figures
}

# One bench at one corner through signoff sim; returns the figures and the wall time.
proc crossings::run {config bench corner at} {
    variable root
    set arguments [list signoff sim $config $bench --corner $corner --schematic -j 1]
    foreach setting $at {
        lappend arguments --at $setting
    }

    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr {*}$arguments 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        error "crossings: $bench at $corner $at failed after $seconds s: [lrange [split $output \n] end-5 end]"
    }

    set name [file rootname [file tail $config]]
    set logs [glob -nocomplain -directory [file join $root build signoff $name.sim.$bench spec $bench] \
        -type d $corner*]
    if {[llength $logs] != 1} {
        error "crossings: $bench at $corner $at left [llength $logs] run folders"
    }
    set figures [read_figures [file join [lindex $logs 0] run.log]]
    return [list $figures $seconds]
}

proc crossings::main {argv} {
    variable root
    variable config
    variable corners
    variable runs
    cd $root

    set table [dict create]
    foreach {bench settings blocks} $runs {
        dict set table $bench [list $settings $blocks]
    }

    # arguments: bench names to run, all when none
    set chosen [dict keys $table]
    if {[llength $argv] > 0} {
        set chosen $argv
        foreach bench $chosen {
            if {![dict exists $table $bench]} {
                error "crossings: no bench \"$bench\" in the list"
            }
        }
    }

    set out [file join $root build crossings]
    file mkdir $out
    set status 0
    foreach bench $chosen {
        lassign [dict get $table $bench] settings blocks
        foreach corner $corners {
            foreach at $settings {
                set label [string map {= _} [join [concat $corner $at] _]]
                set file [file join $out $bench.$label.txt]
                file delete $file
                if {[catch {run $config $bench $corner $at} result]} {
                    puts "$bench $label: $result"
                    set chan [open $file w]
                    puts $chan "# $bench $label stopped: $result"
                    close $chan
                    set status 1
                    continue
                }
                lassign $result figures seconds
                set chan [open $file w]
                puts $chan "# $bench $label ([join $blocks {, }]), schematic, [format %.1f $seconds] s wall on one core"
                dict for {name value} $figures {
                    puts $chan "$name = $value"
                }
                close $chan
                puts "$bench $label: [dict size $figures] figures, [format %.1f $seconds] s"
            }
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [crossings::main $argv]
}
