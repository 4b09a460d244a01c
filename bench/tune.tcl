#!/usr/bin/env tclsh
# tune: every band code at both ends of the vctrl window

set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts osc_sweep.tcl]

# Each end of the window has eight oscillators, one for each group of four codes. Each sweeps
# its group's two low bits in Gray order, so vctrl never steps and each code step toggles one
# bit, and carries its AAC state from code to code (settling by bit, in ns).
set settle_ns {2 3}
set start_ns 8
set window_ns 1.5
set ends {lo 0.35 hi 1.35}
set group_bits 2
set swing_floor 0.2

# The settled AAC state moves so far with the band code that one integrator, with its time
# constant near 190 ns, can't follow a sweep of all 32 codes: started settled at code 16, it
# read 0.61 V at code 31 and 1.07 V at code 0 (ss 125 C). So each group starts from the
# settled state at its middle code, interpolated between pre-runs at three codes.
set prerun_codes {0 16 31}
set prerun_ns 90

# f of every code at both ends
proc sweep {dir} {
    global settle_ns start_ns window_ns ends group_bits swing_floor prerun_codes prerun_ns
    set settle {}
    foreach t $settle_ns {lappend settle [expr {$t * 1e-9}]}
    lassign [osc_sweep::schedule [osc_sweep::gray_order $group_bits] [expr {$start_ns * 1e-9}] \
        $settle [expr {$window_ns * 1e-9}]] tstop rows
    set size [expr {1 << $group_bits}]
    set vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]

    # settled AAC state at three codes
    set preCopies {}
    foreach {end vctrl} $ends {
        foreach code $prerun_codes {
            lappend preCopies [list $end$code $vctrl $code]
        }
    }
    set pre [osc_sweep::aac_prerun [dict create title "tune: AAC pre-run at bands $prerun_codes, $::env(SIGNOFF_CORNER)" \
        copies $preCopies temps {} vint0 $vint0] tune_pre [expr {$prerun_ns * 1e-9}]]
    set preState [dict get $pre ""]

    # group copies, each from the state interpolated at its middle code
    set copies {}
    set starts [dict create]
    foreach {end vctrl} $ends {
        for {set base 0} {$base < 32} {incr base $size} {
            lappend copies [list $end$base $vctrl $base]
        }
        set starts [dict merge $starts [osc_sweep::group_starts $preState $end $prerun_codes $size]]
    }
    set opts [dict create title "tune: 32 band codes at vctrl 0.35 and 1.35 V, $::env(SIGNOFF_CORNER)" \
        copies $copies rows $rows tstop $tstop temps {} file tune starts $starts vint0 $vint0]
    set wall [osc_sweep::simulate $opts tune]

    set result [dict create wall $wall wall_pre [dict get $pre wall] pre $preState tstop $tstop \
        drift 0.0 swing_min Inf swing_max 0.0 unsettled {}]
    foreach {end vctrl} $ends {
        set freqs [lrepeat 32 {}]
        set swings [lrepeat 32 {}]
        for {set base 0} {$base < 32} {incr base $size} {
            set data [measure::read_columns [file join $dir [osc_sweep::copy_file tune $end$base ""]] \
                [list time vd_$end$base]]
            set times [dict get $data time]
            set vd [dict get $data vd_$end$base]
            foreach row $rows {
                lassign $row low t1 t2
                set code [expr {$base + $low}]
                lassign [osc_sweep::running_frequency $times $vd $t1 $t2 $swing_floor] f peak
                lset freqs $code $f
                lset swings $code $peak
                dict set result swing_min [expr {min([dict get $result swing_min], $peak)}]
                dict set result swing_max [expr {max([dict get $result swing_max], $peak)}]
                set message [osc_sweep::check_swing $peak "code $code at the $end end"]
                if {$message ne ""} {
                    dict lappend result unsettled $message
                }

                # change between the first and the last nanosecond of the window
                set f1 [osc_sweep::frequency $times $vd $t1 [expr {$t1 + 1e-9}]]
                set f2 [osc_sweep::frequency $times $vd [expr {$t2 - 1e-9}] $t2]
                dict set result drift [expr {max([dict get $result drift], abs($f2 - $f1))}]
            }
        }
        dict set result $end $freqs
        dict set result swing_$end $swings
    }
    return $result
}

proc main {} {
    global prerun_codes
    set dir [loop::env SIGNOFF_DIR]
    set result [sweep $dir]
    set fLow [dict get $result lo]
    set fHigh [dict get $result hi]
    set tstop [dict get $result tstop]
    set wall [dict get $result wall]
    set drift [dict get $result drift]

    set figures [osc_sweep::band_figures $fLow $fHigh]
    puts [format "f_low_ghz = %.4f" [expr {[dict get $figures f_low] / 1e9}]]
    puts [format "f_high_ghz = %.4f" [expr {[dict get $figures f_high] / 1e9}]]
    puts [format "overlap_min_pct = %.1f" [dict get $figures overlap_min_pct]]
    lassign [dict get $figures overlap_pair] k1 k2
    puts "overlap_min_code = $k1"

    # largest band step at each end, and the frequency drift inside a window
    set stepMax 0.0
    for {set k 0} {$k < 31} {incr k} {
        foreach list [list $fLow $fHigh] {
            set stepMax [expr {max($stepMax, [lindex $list $k] - [lindex $list $k+1])}]
        }
    }
    puts [format "step_max_mhz = %.2f" [expr {$stepMax / 1e6}]]
    puts [format "window_drift_mhz = %.3f" [expr {$drift / 1e6}]]
    puts [format "swing_min_v = %.3f" [dict get $result swing_min]]
    puts [format "swing_max_v = %.3f" [dict get $result swing_max]]
    foreach end {lo hi} {
        foreach code $prerun_codes {
            set state [dict get $result pre $end$code]
            puts [format "prerun_%s%d_swing_v = %.3f" $end $code [dict get $state swing]]
            puts [format "prerun_%s%d_step_v = %.4f" $end $code [dict get $state step]]
            puts [format "prerun_%s%d_vint_v = %.4f" $end $code [dict get $state vint]]
        }
    }
    puts [format "sim_ns = %.0f" [expr {$tstop * 1e9}]]
    puts [format "wall_prerun_s = %.0f" [dict get $result wall_pre]]
    puts [format "wall_s = %.0f" [expr {$wall + [dict get $result wall_pre]}]]

    # the table behind the figures
    set out [open [file join $dir tune_table.txt] w]
    puts $out "code f_lo_ghz swing_lo_v f_hi_ghz swing_hi_v"
    for {set k 0} {$k < 32} {incr k} {
        puts $out [format "%d %.5f %.3f %.5f %.3f" $k [expr {[lindex $fLow $k] / 1e9}] \
            [lindex [dict get $result swing_lo] $k] [expr {[lindex $fHigh $k] / 1e9}] \
            [lindex [dict get $result swing_hi] $k]]
    }
    close $out

    if {[llength [dict get $result unsettled]] > 0} {
        error "tune: [join [dict get $result unsettled] {; }]"
    }
}

# One code at one vctrl, held until the AAC has settled, to check the sweep against. It prints
# the frequency and swing every 100 ns so the settling shows.
proc settled {code vctrl tstop} {
    set dir [loop::env SIGNOFF_DIR]
    set opts [dict create title "tune, settled check: band $code at vctrl $vctrl V" \
        copies [list [list one $vctrl]] code $code tstop $tstop temps {} file settled \
        vint0 [osc_sweep::aac_start $::env(SIGNOFF_VDD)]]
    set wall [loop::simulate [osc_sweep::deck $opts] settled]

    set data [measure::read_columns [file join $dir settled.txt] {time vd_one vint_one}]
    set times [dict get $data time]
    set vd [dict get $data vd_one]
    puts "code = $code"
    for {set t 100e-9} {$t <= $tstop + 1e-12} {set t [expr {$t + 100e-9}]} {
        lassign [osc_sweep::running_frequency $times $vd [expr {$t - 2e-9}] $t 0.2] f peak
        set ns [format %.0f [expr {$t * 1e9}]]
        puts [format "f_%sns_ghz = %.5f" $ns [expr {$f / 1e9}]]
        puts [format "swing_%sns_v = %.3f" $ns $peak]
        puts [format "vint_%sns_v = %.4f" $ns [measure::value_at $times [dict get $data vint_one] $t]]
    }
    puts [format "wall_s = %.0f" $wall]
}

if {[lindex $argv 0] eq "settled"} {
    if {[catch {settled {*}[lrange $argv 1 3]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
