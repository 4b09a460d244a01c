# tests of the measurements in model/jitter.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model jitter.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# rising crossings of a 4 GHz clock, every edge from the kick on moved by shift
proc edges {count kick shift} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * 250e-12}]
        if {$t > $kick} {
            set t [expr {$t + $shift}]
        }
        lappend result $t
    }
    return $result
}

# line_fit and frequency
test fit-1 {a line comes back as intercept and slope} -body {
    lassign [jitter::line_fit {0 1 2 3} {2 5 8 11}] a b
    list [near $a 2 1e-12] [near $b 3 1e-12]
} -result {1 1}

test fit-2 {one point is no line} -body {
    jitter::line_fit {1} {2}
} -returnCodes error -match glob -result {*two or more*}

test fit-3 {unequal lists fail} -body {
    jitter::line_fit {1 2 3} {2 3}
} -returnCodes error -match glob -result {*equal-length*}

test freq-1 {4 GHz edges give 4 GHz} -body {
    near [jitter::frequency [edges 100 1 0] 1e-9 10e-9] 4e9 1
} -result 1

test freq-2 {a window with three edges fails} -body {
    jitter::frequency [edges 100 1 0] 1e-9 1.6e-9
} -returnCodes error -match glob -result {*too few*}

# kick_delays: the kick at 10.3 cycles delays every later edge by 2 ps, or advances it
test kick-1 {a late edge after the kick reads as a positive delay at its phase} -body {
    set tk [expr {10.3 * 250e-12}]
    lassign [lindex [jitter::kick_delays [edges 60 $tk 2e-12] [list $tk] 2e-9 0.1e-9 0.5e-9 5e-9] 0] phase delay
    list [near $phase 0.3 1e-6] [near $delay 2e-12 1e-16]
} -result {1 1}

test kick-2 {an early edge reads as a negative delay} -body {
    set tk [expr {20.75 * 250e-12}]
    lassign [lindex [jitter::kick_delays [edges 60 $tk -3e-12] [list $tk] 2e-9 0.1e-9 0.5e-9 5e-9] 0] phase delay
    list [near $phase 0.75 1e-6] [near $delay -3e-12 1e-16]
} -result {1 1}

test kick-3 {two kicks come back in their own order} -body {
    set t1 [expr {10.3 * 250e-12}]
    set t2 [expr {30.6 * 250e-12}]
    set edges {}
    foreach t [edges 80 $t1 1e-12] {
        lappend edges [expr {$t > $t2 ? $t - 4e-12 : $t}]
    }
    set result {}
    foreach pair [jitter::kick_delays $edges [list $t1 $t2] 2e-9 0.1e-9 0.5e-9 4e-9] {
        lappend result [format %.2f [lindex $pair 0]] [format %.1f [expr {[lindex $pair 1] * 1e12}]]
    }
    set result
} -result {0.30 1.0 0.60 -4.0}

test kick-4 {a kick near the end of the run fails} -body {
    set tk [expr {58.5 * 250e-12}]
    jitter::kick_delays [edges 60 $tk 1e-12] [list $tk] 2e-9 0.1e-9 0.5e-9 5e-9
} -returnCodes error -match glob -result {*crossings*}

# resample: a cycle with a second harmonic, sampled unevenly and out of order
test resample-1 {an uneven sampling of two harmonics comes back on the grid} -body {
    set pi [expr {acos(-1)}]
    set pairs {}
    foreach phase {0.61 0.03 0.07 0.12 0.33 0.36 0.4 0.52 0.55 0.8 0.84 0.9 0.95} {
        lappend pairs [list $phase [expr {0.5 + sin(2 * $pi * $phase) - 0.3 * cos(4 * $pi * $phase)}]]
    }
    lmap v [jitter::resample $pairs 4] {format %.6f $v}
} -result {0.200000 1.800000 0.200000 -0.200000}

test resample-2 {too few samples fail} -body {
    jitter::resample {{0.5 3.0} {0.0 1.0} {0.25 2.0}} 4
} -returnCodes error -match glob -result {*too few*}

# read_raw, device names and groups
test raw-1 {vectors come back by name} -body {
    set raw [jitter::read_raw [file join $cases noise_raw.txt]]
    list [dict get $raw frequency] [dict get $raw onoise_r.xvar.xr_bp.x0.rbody]
} -result {{1.0e4 1.0e6} {4.0e-12 8.0e-12}}

test raw-2 {a file shorter than its header fails} -body {
    jitter::read_raw [file join $cases noise_raw_short.txt]
} -returnCodes error -match glob -result {*expected*}

test raw-3 {a nan fails} -body {
    jitter::read_raw [file join $cases noise_raw_nan.txt]
} -returnCodes error -match glob -result {*non-numeric*}

test raw-4 {a missing file fails} -body {
    jitter::read_raw [file join $cases no_such_raw.txt]
} -returnCodes error -match glob -result {*no such file*}

test device-1 {device totals name their instance, parts name nothing} -body {
    lmap v {onoise.m.xcore.xm_p.msky130_fd_pr__pfet_01v8 onoise.m.xcore.xm_p.msky130_fd_pr__pfet_01v8.id
            onoise_r.xvar.xr_bp.x0.rbody onoise_r.xvar.xr_bp.x0.rbody_thermal
            onoise_q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 onoise_spectrum} {jitter::device $v}
} -result {xcore.xm_p {} xvar.xr_bp.x0.rbody {} xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 {}}

test groups-1 {squares add within a group, parts are not counted twice} -body {
    set raw [jitter::read_raw [file join $cases noise_raw.txt]]
    set g [jitter::groups $raw {xbias bias} rest]
    list [lmap x [dict get $g rest] {format %.3g $x}] [lmap x [dict get $g bias] {format %.3g $x}]
} -result {{2.5e-23 1e-22} {1e-24 4e-24}}

# isf_phase: white noise S through a flat and through an alternating sensitivity
test isf-1 {a flat sensitivity takes the baseband noise} -body {
    set s [lrepeat 4 {1e-22 1e-22 1e-22}]
    set zero [lrepeat 4 0.0]
    set result [jitter::isf_phase {1e8 1e8 1e8 1e8} $zero $s $s {1e4 1e6 1e10} {1e4 1e6 1e10} 4e9]
    near [lindex $result 1] 16.0 1e-9
} -result 1

test isf-2 {an alternating sensitivity takes the noise at the carrier only} -body {
    set s [list {1e-20 1e-20 1e-22} {1e-20 1e-20 1e-22} {1e-20 1e-20 1e-22} {1e-20 1e-20 1e-22}]
    set zero [lrepeat 4 0.0]
    set result [jitter::isf_phase {1e8 -1e8 1e8 -1e8} $zero $s $s {1e4 1e6 4e9} {1e4 1e6} 4e9]
    near [lindex $result 1] 16.0 1e-9
} -result 1

test isf-3 {a pushing gain takes the common-mode baseband noise in place of the sensitivity} -body {
    set s [lrepeat 4 {1e-22 1e-22 1e-22}]
    set zero [lrepeat 4 0.0]
    set result [jitter::isf_phase $zero {5e7 -5e7 5e7 -5e7} $s $s {1e4 1e6 4e9} {1e4 1e6} 4e9 1e8]
    near [lindex $result 1] 20.0 1e-9
} -result 1

test isf-4 {a pushing gain of zero leaves the baseband out} -body {
    set s [lrepeat 4 {1e-22 1e-22 1e-22}]
    set result [jitter::isf_phase {1e8 1e8 1e8 1e8} {1e8 -1e8 1e8 -1e8} $s $s {1e4 1e6 4e9} {1e4 1e6} 4e9 0]
    near [lindex $result 1] 16.0 1e-9
} -result 1

# pulse_width: pulses of 200 ps and 220 ps after 1 ns, one ahead of it left out
test width-1 {the mean width of the pulses after t0} -body {
    set times {0 0.5e-9 0.6e-9 0.8e-9 0.9e-9 2e-9 2.1e-9 2.2e-9 2.3e-9 4e-9 4.1e-9 4.22e-9 4.32e-9 5e-9}
    set values {0 0 1 1 0 0 1 1 0 0 1 1 0 0}
    format %.1f [expr {[jitter::pulse_width $times $values 0.5 1e-9] * 1e12}]
} -result 210.0

test width-2 {no pulse after t0 fails} -body {
    jitter::pulse_width {0 1e-9 2e-9 3e-9} {0 1 1 1} 0.5 0.1e-9
} -returnCodes error -match glob -result {*no whole pulse*}

# isf_results on a made-up run of the impulse schedule: 4 GHz with known gains, and kicks
# whose delay per coulomb is 20 sin(2 pi phase) + 2 s/C
proc synthetic_run {file} {
    set pi [expr {acos(-1)}]
    dict with jitter::timing {}
    set s [jitter::schedule]
    set kicks [jitter::kick_times]
    set stop [expr {[dict get $s stop] + 1e-9}]
    set kvco 150e6
    set kvbv -120e6
    set kvint -180e6
    set f [open $file w]
    puts $f "time tp tn vctrl vbv vint vdet"
    set phase 0.0
    set k 0
    set dt 10e-12
    for {set i 0} {$i * $dt <= $stop} {incr i} {
        set t [expr {$i * $dt}]
        set vctrl 0.8
        if {$t >= [dict get $s low] - $step_settle && $t < [dict get $s high] - $step_settle} {
            set vctrl [expr {0.8 - $dv}]
        } elseif {$t >= [dict get $s high] - $step_settle && $t < [dict get $s back] - $step_settle} {
            set vctrl [expr {0.8 + $dv}]
        }
        set vbv [expr {$t >= [dict get $s back] - $step_settle ? 1.25 : 1.2}]
        set ramp [expr {min(max(($t - [dict get $s pulse]) / $iint_width, 0.0), 1.0)}]
        set vint [expr {0.5 + 0.02 * $ramp}]
        set vdet [expr {0.1 - 0.6 * 0.02 * $ramp}]
        set tp [expr {0.3 * sin(2 * $pi * $phase)}]
        puts $f "$t $tp [expr {-$tp}] $vctrl $vbv $vint $vdet"
        set freq [expr {4e9 + $kvco * ($vctrl - 0.8) + $kvbv * ($vbv - 1.2) + $kvint * ($vint - 0.5)}]
        set phase [expr {$phase + $freq * $dt}]
        while {$k < [llength $kicks] && [lindex $kicks $k] < $t + $dt} {
            set kickPhase [expr {$phase - $freq * ($t + $dt - [lindex $kicks $k])}]
            set g [expr {20.0 * sin(2 * $pi * $kickPhase) + 2.0}]
            set phase [expr {$phase - $freq * $g * $kick_q}]
            incr k
        }
    }
    close $f
}

test isf-run-1 {gains, held-AAC figures and the sensitivity come back from a made-up run} -body {
    set file [makeFile {} isf_synthetic.txt]
    synthetic_run $file
    set r [jitter::isf_results $file]
    set fit [jitter::resample [dict get $r kicks] 4]
    list [near [dict get $r f0] 4e9 2e4] [near [dict get $r kvco] 150e6 1e6] \
        [near [dict get $r kvbv] -120e6 1e6] [near [dict get $r kvint] -180e6 2e6] \
        [near [dict get $r kdet] -0.6 1e-3] [near [dict get $r cint] [expr {50e-6 * 4e-9 / 0.02}] 1e-14] \
        [lmap g $fit expected {2.0 22.0 2.0 -18.0} {near $g $expected 0.4}]
} -cleanup {
    removeFile isf_synthetic.txt
} -result {1 1 1 1 1 1 {1 1 1 1}}

# options and echoed lines
test options-1 {options come back by name} -body {
    dict get [jitter::options {-kvco 1.5e8 -icp 2e-4}] kvco
} -result 1.5e8

test options-2 {an unknown option fails} -body {
    jitter::options {-gain 1}
} -returnCodes error -match glob -result {*unknown option*}

test options-3 {a negative or missing value fails} -body {
    list [catch {jitter::options {-icp -1}}] [catch {jitter::options {-icp}}]
} -result {1 1}

test options-4 {the static offset may be negative, but must be a number} -body {
    list [dict get [jitter::options {-offset -5.2e-11 -reset 2.1e-10}] offset] \
        [catch {jitter::options {-offset nan}}] [catch {jitter::options {-offset early}}] \
        [catch {jitter::options {-reset nan}}]
} -result {-5.2e-11 1 1 1}

test pump-alone-1 {the pump deck adds the state that the offset leaves on alone} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice SIGNOFF_CORNER ss SIGNOFF_VDD 1.71}
    try {
        set none [jitter::pump_deck 0.85]
        set down [jitter::pump_deck 0.85 dn]
        set up [jitter::pump_deck 0.85 up]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    list [string match *jitter_cp_alone* $none] \
        [regexp {alterparam up = 0\nalterparam dn = 1\nreset\nop\nnoise [^\n]*\n[^\n]*\nwrite jitter_cp_alone.raw} $down] \
        [regexp {alterparam up = 1\nalterparam dn = 0\nreset\nop\nnoise [^\n]*\n[^\n]*\nwrite jitter_cp_alone.raw} $up]
} -result {0 1 1}

test log-1 {echoed lines come back as numbers, past lines that are no lists} -body {
    list [jitter::log_lines [file join $cases noise_log.txt] pump_dn] \
        [llength [jitter::log_lines [file join $cases noise_log.txt] pump_up]]
} -result {-0.000164592 1}

test log-2 {a missing key fails} -body {
    jitter::log_lines [file join $cases noise_log.txt] aac_gm
} -returnCodes error -match glob -result {*no aac_gm line*}

test log-3 {a nan in an echoed line fails} -body {
    jitter::log_lines [file join $cases noise_log.txt] vint_gain
} -returnCodes error -match glob -result {*vint_gain 1*}

# edges of the feedback path: a 1.8 V ramp over 100 ps is 18 V/ns, and it reaches its middle
# 50 ps after it starts
proc ramp {start rise} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend times $t
        lappend values [expr {$rise > 0 ? min(1.8, max(0.0, 1.8 * ($t - $start) / $rise))
                                        : max(0.0, min(1.8, 1.8 - 1.8 * ($t - $start) / -$rise))}]
    }
    return [list $times $values]
}

test edge-1 {a ramp gives its crossing and slope} -body {
    lassign [ramp 0.5e-9 100e-12] times values
    lassign [jitter::last_edge $times $values 0.9 1e-9 1e-9] t slope
    list [format %.1f [expr {$t * 1e12}]] [format %.2f [expr {$slope * 1e-9}]]
} -result {550.0 18.00}

test edge-2 {a falling ramp gives a negative slope} -body {
    lassign [ramp 0.5e-9 -200e-12] times values
    lassign [jitter::last_edge $times $values 0.9 1e-9 1e-9] t slope
    list [format %.1f [expr {$t * 1e12}]] [format %.2f [expr {$slope * 1e-9}]]
} -result {600.0 -9.00}

test edge-3 {of two crossings the later one before t1 is taken} -body {
    set times {0 1e-10 2e-10 3e-10 4e-10 5e-10}
    set values {0 1 1 0 0 1}
    format %.0f [expr {[lindex [jitter::last_edge $times $values 0.5 4.5e-10 1e-9] 0] * 1e12}]
} -result 250

test edge-4 {no crossing inside the window fails} -body {
    lassign [ramp 0.5e-9 100e-12] times values
    jitter::last_edge $times $values 0.9 1.8e-9 0.5e-9
} -returnCodes error -match glob -result {*no crossing*}

test trace-1 {each node takes the edge that leads the next, upstream first} -body {
    lassign [ramp 0.5e-9 -200e-12] times down
    lassign [ramp 1.2e-9 100e-12] times up
    set result {}
    foreach edge [jitter::trace $times [dict create a $down b $up] {a b} 0.2e-9 1e-9] {
        lassign $edge name t slope swing
        lappend result $name [format %.0f [expr {$t * 1e12}]] [format %.1f [expr {$slope * 1e-9}]] $swing
    }
    set result
} -result {a 600 -9.0 1.8 b 1250 18.0 1.8}

test trace-2 {a last node that does not rise after t0 fails} -body {
    lassign [ramp 0.5e-9 100e-12] times up
    lassign [ramp 0.6e-9 -200e-12] times down
    jitter::trace $times [dict create a $up b $down] {a b} 0.2e-9 1e-9
} -returnCodes error -match glob -result {*b does not rise*}

test trace-3 {a missing waveform fails} -body {
    lassign [ramp 0.5e-9 100e-12] times up
    jitter::trace $times [dict create a $up] {a b} 0.2e-9 1e-9
} -returnCodes error -match glob -result {*no waveform for b*}

# White noise of 1e-22 A^2/Hz against 100 uA over a 50 ps window gives 0.5 ps an edge, which
# sampled at 125 MHz is 2 (0.5 ps)^2 / 125 MHz = 4e-33 s^2/Hz.
proc white {level} {
    set freqs {}
    set si {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend freqs [expr {1e4 * 10 ** ($k / 4.0)}]
        lappend si $level
    }
    return [list $freqs $si]
}

test edgepsd-1 {a ramp through white noise gives its known jitter} -body {
    lassign [ramp 0.5e-9 100e-12] times values
    lassign [lindex [jitter::trace $times [dict create a $values] {a} 0.2e-9 1e-9] 0] name t slope swing
    set tw [expr {0.5 * $swing / $slope}]
    lassign [white 1e-22] freqs si
    set psd [jitter::edge_psd $freqs $si $tw 1e-4 125e6 {1e4 1e6 4e7}]
    set sigma [expr {sqrt([lindex $psd 1] * 125e6 / 2)}]
    list [near $tw 50e-12 1e-15] [near $sigma 0.5e-12 0.01e-12] [near [lindex $psd 0] [lindex $psd 2] 1e-40]
} -result {1 1 1}

test edgepsd-2 {twice the current gives a quarter of the noise, whatever its sign} -body {
    lassign [white 1e-22] freqs si
    set a [lindex [jitter::edge_psd $freqs $si 50e-12 1e-4 125e6 {1e6}] 0]
    set b [lindex [jitter::edge_psd $freqs $si 50e-12 -2e-4 125e6 {1e6}] 0]
    near [expr {$a / $b}] 4.0 1e-9
} -result 1

test edgepsd-3 {flicker well below the window moves the edge as it is} -body {
    set freqs {}
    set si {}
    for {set k 0} {$k <= 32} {incr k} {
        set f [expr {1e4 * 10 ** ($k / 4.0)}]
        lappend freqs $f
        lappend si [expr {1e-22 * (1 + 1e8 / $f)}]
    }
    lassign [white 1e-22] wf ws
    set psd [jitter::edge_psd $freqs $si 50e-12 1e-4 125e6 {1e4}]
    set floor [jitter::edge_psd $wf $ws 50e-12 1e-4 125e6 {1e4}]
    set expected [expr {(50e-12 / 1e-4) ** 2 * 1e-22 * 1e4}]
    near [expr {[lindex $psd 0] - [lindex $floor 0]}] $expected [expr {0.01 * $expected}]
} -result 1

test edgepsd-4 {no current or a short spectrum fails} -body {
    lassign [white 1e-22] freqs si
    list [catch {jitter::edge_psd $freqs $si 50e-12 0 125e6 {1e6}}] \
         [catch {jitter::edge_psd $freqs [lrange $si 1 end] 50e-12 1e-4 125e6 {1e6}}]
} -result {1 1}

cleanupTests
