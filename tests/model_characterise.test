# tests of the measurements in model/characterise.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root bench loop.tcl]

# Tank edges every 0.25 ns and the vctrl source's current for a 50 mV step at 50 ns with a
# 100 ps edge: cfast charges on the edge, cslow through tau afterwards, on a steady leakage.
proc step_data {cfast cslow tau leak {wobble 0}} {
    set times {}
    set current {}
    for {set i 0} {$i <= 12000} {incr i} {
        set t [expr {$i * 10e-12}]
        set i_ $leak
        if {$t >= 50e-9 && $t < 50.1e-9} {
            set i_ [expr {$i_ - $cfast * 0.05 / 100e-12}]
        }
        if {$t >= 50.1e-9} {
            set i_ [expr {$i_ - $cslow * 0.05 / $tau * exp(-($t - 50.1e-9) / $tau)}]
        }
        # slow ripple on the current, as the tank's swing leaves it
        set i_ [expr {$i_ + $wobble * sin(2 * 3.141592653589793 * 37e6 * $t)}]
        lappend times $t
        lappend current $i_
    }
    set edges {}
    for {set k 0} {$k < 480} {incr k} {
        lappend edges [expr {0.13e-9 + $k * 0.25e-9}]
    }
    return [dict create time $times ictl $current edges $edges]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) < $tolerance}]
}

test load-1 {a fast and a slow capacitance come back from the step's charge} -body {
    set data [step_data 0.45e-12 0.26e-12 29e-9 -2e-9]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 -2e-9] cfast cslow rslow
    list [near $cfast 0.45e-12 0.03] [near $cslow 0.26e-12 0.05] [near [expr {$rslow * $cslow}] 29e-9 0.05]
} -result {1 1 1}

test load-2 {twice the capacitance reads twice, and the leakage is taken off with its sign} -body {
    set data [step_data 0.9e-12 0.52e-12 29e-9 0]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 0] cfast cslow
    set data [step_data 0.45e-12 0.26e-12 29e-9 -20e-9]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 -20e-9] right
    # the leakage added instead of taken off moves the slow part well away
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 20e-9] - wrong
    list [near $cfast 0.9e-12 0.03] [near $cslow 0.52e-12 0.05] [near $right 0.45e-12 0.03] \
        [near $wrong 0.26e-12 0.2]
} -result {1 1 1 0}

test load-3 {a step that draws no charge, or charge that grows, fails} -body {
    set flat [step_data 0 0 29e-9 0]
    set rising [step_data 0.45e-12 -0.26e-12 29e-9 0]
    list [catch {characterise::vctrl_load $flat 50e-9 60e-9 0.05 0}] \
        [catch {characterise::vctrl_load $rising 50e-9 60e-9 0.05 0}]
} -result {1 1}

test load-4 {charge that has settled at once reads as one capacitance, through the ripple} -body {
    set data [step_data 0.9e-12 0 29e-9 -2e-9 20e-9]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 -2e-9] cfast cslow rslow
    list [near $cfast 0.9e-12 0.02] $cslow $rslow
} -result {1 0.0 1.0}

test load-5 {a branch of 3 ns folds into the fast capacitance, and one of 29 ns does not} -body {
    set data [step_data 0.5e-12 0.4e-12 3e-9 0]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 0] short shortSlow
    set data [step_data 0.4e-12 0.5e-12 29e-9 0]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 0] long longSlow
    list [near $short 0.9e-12 0.02] $shortSlow [near $long 0.4e-12 0.03] [near $longSlow 0.5e-12 0.05]
} -result {1 0.0 1 1}

test load-6 {charge that wanders by a tenth or more without a branch's shape fails} -body {
    set data [step_data 0.9e-12 0 29e-9 0 2e-6]
    catch {characterise::vctrl_load $data 50e-9 60e-9 0.05 0} message
    string match {*neither at once nor like one slow branch*} $message
} -result 1

test load-7 {charge that drifts a few percent after the first third reads from the first third} -body {
    # 80 nA of leakage left in: the charge climbs in a straight line, about 3.5 % a third
    set data [step_data 0.9e-12 0 29e-9 -80e-9]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 0] cvar cslow rslow
    set rising [list [near $cvar 0.9e-12 0.05] $cslow $rslow]
    # the same leakage the other way: the charge falls
    set data [step_data 0.9e-12 0 29e-9 80e-9]
    lassign [characterise::vctrl_load $data 50e-9 60e-9 0.05 0] cvar
    list {*}$rising [near $cvar 0.9e-12 0.05] [expr {$cvar < 0.9e-12}]
} -result {1 0.0 1.0 1 1}

# phase errors every 8 ns, as {t e} pairs
proc sequence {values} {
    set result {}
    set t 0.0
    foreach value $values {
        lappend result [list $t [expr {$value * 1e-12}]]
        set t [expr {$t + 8e-9}]
    }
    return $result
}

test step-1 {overshoot, its time and the settling into 10 % of the step} -body {
    set f [characterise::step_figures [sequence {1000 600 200 -100 -250 -180 -120 -90 -50 -20}]]
    list [format %.0f [expr {[dict get $f peak_time] * 1e9}]] [format %.2f [dict get $f overshoot]] \
        [format %.0f [expr {[dict get $f settle] * 1e9}]]
} -result {32 0.25 56}

test step-2 {a negative step gives the same figures} -body {
    set f [characterise::step_figures [sequence {-1000 -600 -200 100 250 180 120 90 50 20}]]
    list [format %.0f [expr {[dict get $f peak_time] * 1e9}]] [format %.2f [dict get $f overshoot]] \
        [format %.0f [expr {[dict get $f settle] * 1e9}]]
} -result {32 0.25 56}

test step-3 {a response that leaves 10 % again settles only after its last excursion} -body {
    set f [characterise::step_figures [sequence {1000 50 -300 -50 120 40 10 0}]]
    format %.0f [expr {[dict get $f settle] * 1e9}]
} -result 40

test step-4 {no crossing, no settling, too few points or no step fail} -body {
    list [catch {characterise::step_figures [sequence {1000 800 600 400 200 90 50}]}] \
        [catch {characterise::step_figures [sequence {1000 500 -300 -200 -150}]}] \
        [catch {characterise::step_figures [sequence {1000 -50 10}]}] \
        [catch {characterise::step_figures [sequence {0 0 0 0 0}]}]
} -result {1 1 1 1}

test done-1 {a run is done once it holds the count of errors, whatever they read} -body {
    set errors [sequence {1000 600 200 -100 -250 -180 -120 -90 -50 -20}]
    list [characterise::step_done $errors 10] [characterise::step_done $errors 11] \
        [characterise::step_done [sequence {1000 1000 1000}] 3] [characterise::step_done {} 1]
} -result {1 0 1 0}

test held-1 {fb early by more each period means a fast oscillator, late a slow one} -body {
    list [format %.4f [expr {[characterise::held_frequency {{0 0} {8e-9 -10e-12}}] / 1e9}]] \
        [format %.4f [expr {[characterise::held_frequency {{-8e-9 5e-12} {0 0} {8e-9 10e-12}}] / 1e9}]]
} -result {4.0050 3.9950}

test held-2 {one error, or errors out of time order, give no frequency} -body {
    list [catch {characterise::held_frequency {{0 0}}}] \
        [catch {characterise::held_frequency {{8e-9 0} {0 1e-12}}}]
} -result {1 1}

test band-vctrl-1 {vctrl for a frequency on a linear and on a curved fit} -body {
    set fit [dict create a0 0.0625 vc 0.85 vlo 0.55 vhi 1.15 poly {-0.004 0 0 0}]
    set linear [characterise::band_vctrl $fit 4.01e9]
    dict set fit poly {-0.004 0.002 0 0}
    set curved [characterise::band_vctrl $fit 4.01e9]
    set x [expr {$curved - 0.85}]
    list [format %.4f $linear] [format %.6f [expr {0.0625 - 0.004 * $x + 0.002 * $x * $x - 1e18 / 4.01e9 ** 2}]] \
        [expr {$curved > $linear}]
} -result {0.9278 0.000000 1}

test band-vctrl-2 {a frequency beyond the fit fails} -body {
    set fit [dict create a0 0.0625 vc 0.85 vlo 0.55 vhi 1.15 poly {-0.004 0 0 0}]
    catch {characterise::band_vctrl $fit 4.2e9}
} -result 1

# filter values from the AC response of a known network at 2 MHz
proc filter_log {r1 c1 c2 r3 c3} {
    set w [expr {2 * acos(-1) * 2e6}]
    # vctrl grounded: Y = j w C2 + 1/(R1 + 1/(j w C1)) + 1/R3, driven by 1 A
    set zr1 $r1
    set zi1 [expr {-1.0 / ($w * $c1)}]
    set d [expr {$zr1 * $zr1 + $zi1 * $zi1}]
    set yr [expr {$zr1 / $d + 1.0 / $r3}]
    set yi [expr {-$zi1 / $d + $w * $c2}]
    set d [expr {$yr * $yr + $yi * $yi}]
    set vr [expr {$yr / $d}]
    set vi [expr {-$yi / $d}]
    # zr = V (1/(j w C1)) / (R1 + 1/(j w C1)) = V / (1 + j w R1 C1)
    set a [expr {$w * $r1 * $c1}]
    set d [expr {1 + $a * $a}]
    set zr [expr {($vr + $vi * $a) / $d}]
    set zi [expr {($vi - $vr * $a) / $d}]
    # vctrl open: V2 over W = 1 + j w R3 C3, with V2 from Y2 = j w C2 + 1/(R1 + 1/(j w C1)) + 1/(R3 + 1/(j w C3))
    set zr3 $r3
    set zi3 [expr {-1.0 / ($w * $c3)}]
    set d3 [expr {$zr3 * $zr3 + $zi3 * $zi3}]
    set d1 [expr {$zr1 * $zr1 + $zi1 * $zi1}]
    set yr [expr {$zr1 / $d1 + $zr3 / $d3}]
    set yi [expr {-$zi1 / $d1 - $zi3 / $d3 + $w * $c2}]
    set d [expr {$yr * $yr + $yi * $yi}]
    set ar [expr {$yr / $d}]
    set ai [expr {-$yi / $d}]
    set b [expr {$w * $r3 * $c3}]
    set d [expr {1 + $b * $b}]
    set wr [expr {($ar + $ai * $b) / $d}]
    set wi [expr {($ai - $ar * $b) / $d}]
    set lines [list "r3 = $r3"]
    foreach name {vr vi zr zi ar ai wr wi} {
        lappend lines "$name = [set $name]"
    }
    return [join $lines \n]
}

test filter-1 {R1, C1, C2, R3 and C3 come back from the AC figures} -body {
    set f [characterise::filter_fit [filter_log 13e3 40e-12 1e-12 2e3 0.3e-12]]
    list [near [dict get $f r1] 13e3 1e-6] [near [dict get $f c1] 40e-12 1e-6] \
        [near [dict get $f c2] 1e-12 1e-6] [near [dict get $f r3] 2e3 1e-6] [near [dict get $f c3] 0.3e-12 1e-6]
} -result {1 1 1 1 1}

test filter-2 {a missing or garbled figure fails} -body {
    set log [filter_log 13e3 40e-12 1e-12 2e3 0.3e-12]
    list [catch {characterise::filter_fit [string map {"zi = " "zq = "} $log]}] \
        [catch {characterise::filter_fit [regsub {vr = \S+} $log {vr = nan}]}]
} -result {1 1}

test pump-1 {held currents and capacitance come back by vcp, and a missing or garbled one fails} -body {
    set log "held_up_0p35 = 2.1e-4\nheld_dn_0p35 = 1.9e-4\ncout_0p35 = 3.1e-13\nheld_up_0p85 = 2e-4\nheld_dn_0p85 = 2.05e-4\ncout_0p85 = 2.7e-13"
    list [characterise::pump_held {0.35 0.85} $log] \
        [catch {characterise::pump_held {0.35 0.85} [string map {held_dn_0p85 held_dn_0p8} $log]}] \
        [catch {characterise::pump_held {0.35} [string map {2.1e-4 nan} $log]}] \
        [catch {characterise::pump_held {0.35} [string map {3.1e-13 -3.1e-13} $log]}] \
        [catch {characterise::pump_held {0.35} [string map {3.1e-13 3.1e-10} $log]}]
} -result {{{0.35 2.1e-4 1.9e-4 3.1e-13} {0.85 2e-4 2.05e-4 2.7e-13}} 1 1 1 1}

test pump-2 {the static gain is the prompt gain with the lag's later share} -body {
    set fit [dict create pump {{0.35 100e-6 120e-6 0} {1.35 140e-6 160e-6 0}}]
    set prompt [characterise::static_gain $fit 0.85]
    dict set fit lag {1.0 0.25 200e-9}
    set static [characterise::static_gain $fit 0.85]
    dict set fit lag {0.8 0.2 200e-9}
    list [near $prompt 130e-6 1e-12] [near $static 162.5e-6 1e-12] [near [characterise::static_gain $fit 1.35] 187.5e-6 1e-12]
} -result {1 1 1}

test pump-3 {the least ratio of the gains in lock to the held currents, on either side} -body {
    set fit [dict create pump_lock {{0.35 150e-6 160e-6 0 -60e-12 200e-12} {0.85 180e-6 120e-6 0 -50e-12 200e-12}} \
        pump_held {{0.35 200e-6 200e-6} {0.85 200e-6 200e-6}}]
    set first [characterise::pump_figures $fit]
    dict set fit pump_lock {{0.35 150e-6 160e-6 0 -60e-12 200e-12} {0.85 120e-6 180e-6 0 -50e-12 200e-12}}
    set second [characterise::pump_figures $fit]
    list [near [dict get $first pump_lock_ratio_min] 0.6 1e-9] [near [dict get $second pump_lock_ratio_min] 0.6 1e-9] \
        [near [dict get $second gain_dn_ua_at_0p85] 180 1e-9] [near [dict get $first offset_ps_at_0p35] -60 1e-9]
} -result {1 1 1 1}

test pump-4 {a held current that is not positive, or at another vcp, fails} -body {
    set fit [dict create pump_lock {{0.35 150e-6 160e-6 0 -60e-12 200e-12}} pump_held {{0.35 200e-6 -1e-6}}]
    set a [catch {characterise::pump_figures $fit}]
    dict set fit pump_held {{0.85 200e-6 200e-6}}
    list $a [catch {characterise::pump_figures $fit}]
} -result {1 1}

# charges a period from a pump with fast and slow gains in A, the slow part through a lag of tau
proc lag_charges {fast slow tau q0} {
    set errors [characterise::lag_errors]
    set lag [characterise::lagged $errors [expr {1 - exp(-8e-9 / $tau)}]]
    return [lmap e $errors l $lag {expr {$q0 + $fast * $e + $slow * $l}}]
}

test lagged-1 {a first-order lag of one error} -body {
    characterise::lagged {1 0 0} 0.5
} -result {0.5 0.25 0.125}

test lag-1 {fast and slow gains and the lag's time constant come back} -body {
    set f [characterise::pump_lag_fit [characterise::lag_errors] [lag_charges 150e-6 100e-6 40e-9 -0.4e-15] 8e-9]
    list [near [dict get $f fast] 150e-6 0.03] [near [dict get $f slow] 100e-6 0.05] \
        [near [dict get $f tau] 40e-9 0.03] [near [dict get $f q0] -0.4e-15 1e-6]
} -result {1 1 1 1}

test lag-2 {twice the slow gain reads twice, and a longer lag reads longer} -body {
    set errors [characterise::lag_errors]
    set f [characterise::pump_lag_fit $errors [lag_charges 150e-6 200e-6 40e-9 0] 8e-9]
    set g [characterise::pump_lag_fit $errors [lag_charges 150e-6 100e-6 80e-9 0] 8e-9]
    list [near [dict get $f slow] 200e-6 0.05] [near [dict get $f fast] 150e-6 0.03] \
        [near [dict get $g tau] 80e-9 0.03] [near [dict get $g tau] 40e-9 0.3]
} -result {1 1 1 0}

test lag-3 {a pump that pushes the wrong way, a garbled or missing charge, or no quiet periods, fail} -body {
    set errors [characterise::lag_errors]
    set charges [lag_charges 150e-6 100e-6 40e-9 0]
    list [catch {characterise::pump_lag_fit $errors [lmap q $charges {expr {-$q}}] 8e-9}] \
        [catch {characterise::pump_lag_fit $errors [lreplace $charges 8 8 nan] 8e-9}] \
        [catch {characterise::pump_lag_fit $errors [lrange $charges 1 end] 8e-9}] \
        [catch {characterise::pump_lag_fit [lrange $errors 6 end] [lrange $charges 6 end] 8e-9}]
} -result {1 1 1 1}

test lag-4 {a slow part taken back later comes back negative, in either size order} -body {
    set errors [characterise::lag_errors]
    set f [characterise::pump_lag_fit $errors [lag_charges 200e-6 -20e-6 40e-9 0] 8e-9]
    set g [characterise::pump_lag_fit $errors [lag_charges 200e-6 -60e-6 40e-9 0] 8e-9]
    list [near [dict get $f slow] -20e-6 0.05] [near [dict get $f fast] 200e-6 0.03] \
        [near [dict get $g slow] -60e-6 0.05] [catch {characterise::pump_lag_fit $errors \
        [lag_charges 100e-6 -150e-6 40e-9 0] 8e-9}]
} -result {1 1 1 1}

test final-1 {step figures taken about a final error} -body {
    # the 'step-1' response moved by -60 ps reads the same about -60 ps
    set errors [sequence {940 540 140 -160 -310 -240 -180 -150 -110 -80}]
    set f [characterise::step_figures $errors -60e-12]
    set zero [characterise::step_figures $errors]
    list [format %.0f [expr {[dict get $f peak_time] * 1e9}]] [format %.2f [dict get $f overshoot]] \
        [format %.0f [expr {[dict get $f settle] * 1e9}]] [format %.2f [dict get $zero overshoot]]
} -result {32 0.25 56 0.33}

test final-2 {a final error of the wrong sign never settles, a garbled one fails} -body {
    set errors [sequence {940 540 140 -160 -310 -240 -180 -150 -110 -80}]
    list [catch {characterise::step_figures $errors 60e-12}] [catch {characterise::step_figures $errors nan}] \
        [catch {characterise::step_figures $errors {}}]
} -result {1 1 1}

test final-4 {mean of the last errors; too few or garbled fail} -body {
    set errors [sequence {300 -40 -50 -70 -80}]
    list [format %.1f [expr {[characterise::final_error $errors 4] * 1e12}]] \
        [format %.1f [expr {[characterise::final_error $errors 2] * 1e12}]] \
        [catch {characterise::final_error $errors 6}] \
        [catch {characterise::final_error {{0 1e-12} {8e-9 x}} 2}]
} -result {-60.0 -75.0 1 1}

test traj-1 {rms difference of two responses, each about its own final error} -body {
    set a [sequence {1000 500 0 -100}]
    set b [sequence {1020 540 20 -80}]
    set same [characterise::trajectory_rms $a 0 $b 20e-12]
    set c [sequence {1010 510 10 -90}]
    list [format %.2f [expr {$same * 1e12}]] \
        [format %.2f [expr {[characterise::trajectory_rms $a 0 $c 0] * 1e12}]] \
        [format %.2f [expr {[characterise::trajectory_rms $c 0 $a 0] * 1e12}]] \
        [format %.2f [expr {[characterise::trajectory_rms $a 0 $b 0] * 1e12}]]
} -result {10.00 10.00 10.00 26.46}

test traj-2 {twice the difference reads twice, a sign change reads the whole sum, the shorter length counts} -body {
    set a [sequence {1000 500 0 -100 -50 0}]
    set double [sequence {1020 520 20 -80}]
    set flipped [sequence {-1000 -500 0 100}]
    list [format %.2f [expr {[characterise::trajectory_rms $a 0 $double 0] * 1e12}]] \
        [format %.2f [expr {[characterise::trajectory_rms $a 0 $flipped 0] * 1e12}]]
} -result {20.00 1122.50}

test traj-3 {no errors or a garbled one fail} -body {
    list [catch {characterise::trajectory_rms {} 0 [sequence {1 2}] 0}] \
        [catch {characterise::trajectory_rms {{0 1e-12}} 0 {{0 abc}} 0}]
} -result {1 1}

test state-1 {worst distance of a state from its final one, in both orders} -body {
    set final {vctrl 0.800 zr 0.800 vint 0.500}
    list [format %.3f [characterise::state_offset {vctrl 0.808 zr 0.802 vint 0.500} $final]] \
        [format %.3f [characterise::state_offset {vctrl 0.800 zr 0.804 vint 0.490} $final]] \
        [format %.3f [characterise::state_offset {vctrl 0.792 zr 0.800 vint 0.500} $final]] \
        [format %.3f [characterise::state_offset {vctrl 0.816 zr 0.800 vint 0.500} $final]]
} -result {1.000 2.000 1.000 2.000}

test state-2 {a missing or zero final value fails} -body {
    list [catch {characterise::state_offset {vctrl 0.8 zr 0.8} {vctrl 0.8}}] \
        [catch {characterise::state_offset {vctrl 0.8} {vctrl 0}}]
} -result {1 1}

test free-1 {fb edges every 8 ns give 4.0 GHz, every 8.008 ns 3.996 GHz, earlier edges left out} -body {
    set edges {3e-9 13e-9}
    for {set k 0} {$k < 5} {incr k} {
        lappend edges [expr {30e-9 + $k * 8e-9}]
    }
    set slow {}
    for {set k 0} {$k < 5} {incr k} {
        lappend slow [expr {30e-9 + $k * 8.008e-9}]
    }
    list [format %.4f [expr {[characterise::fb_frequency $edges 28e-9] / 1e9}]] \
        [format %.4f [expr {[characterise::fb_frequency $slow 28e-9] / 1e9}]]
} -result {4.0000 3.9960}

test free-2 {too few edges, or edges out of order, fail} -body {
    list [catch {characterise::fb_frequency {30e-9 38e-9} 28e-9}] \
        [catch {characterise::fb_frequency {46e-9 38e-9 30e-9} 28e-9}]
} -result {1 1}

test guess-1 {a fast loop locks below its free-running vctrl, a slow one above} -body {
    list [format %.4f [characterise::lock_guess 0.9 4.012e9 150e6]] \
        [format %.4f [characterise::lock_guess 0.9 3.988e9 150e6]] \
        [format %.4f [characterise::lock_guess 0.9 4.012e9 75e6]]
} -result {0.8200 0.9800 0.7400}

test guess-2 {a slope that is not positive, or a garbled figure, fails} -body {
    list [catch {characterise::lock_guess 0.9 4.012e9 0}] \
        [catch {characterise::lock_guess 0.9 4.012e9 -150e6}] \
        [catch {characterise::lock_guess 0.9 nan 150e6}] \
        [catch {characterise::lock_guess {} 4.012e9 150e6}]
} -result {1 1 1 1}

test curve-1 {a curve's frequency, and a0 moved so that it makes another frequency at a vctrl} -body {
    set fit [dict create a0 0.0625 vc 0.85 vlo 0.55 vhi 1.15 poly {-0.004 0.002 0 0}]
    set at [characterise::curve_frequency $fit 0.85]
    set shifted [characterise::shift_curve $fit 0.75 4.01e9]
    set low [characterise::shift_curve $fit 0.75 3.99e9]
    list [format %.4f [expr {$at / 1e9}]] \
        [format %.4f [expr {[characterise::curve_frequency $shifted 0.75] / 1e9}]] \
        [format %.4f [expr {[characterise::curve_frequency $low 0.75] / 1e9}]] \
        [expr {[dict get $shifted poly] eq [dict get $fit poly]}]
} -result {4.0000 4.0100 3.9900 1}

test curve-2 {a curve with no frequency at vctrl fails} -body {
    catch {characterise::curve_frequency [dict create a0 -1.0 vc 0.85 poly {0 0 0 0}] 0.85}
} -result 1

# vctrl on a level with 20 mV of ripple at 8 GHz, C1 as a ramp, 5 ps points over 0-16 ns
proc ripple_data {level slope} {
    set times {}
    set vctrl {}
    set zr {}
    for {set i 0} {$i <= 3200} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend times $t
        lappend vctrl [expr {$level + 0.02 * sin(2 * 3.141592653589793 * 8e9 * $t)}]
        lappend zr [expr {0.7 + $slope * $t}]
    }
    return [dict create time $times v(vctrl) $vctrl v(zr) $zr]
}

test period-1 {means over a period see through the ripple and read a ramp at its middle} -body {
    set data [ripple_data 0.70 1e6]
    set means [characterise::period_means $data {vctrl v(vctrl) zr v(zr)} 4e-9 12e-9]
    list [format %.4f [dict get $means vctrl]] [format %.4f [dict get $means zr]] \
        [format %.3f [measure::value_at [dict get $data time] [dict get $data v(vctrl)] 4.09375e-9]]
} -result {0.7000 0.7080 0.680}

test period-2 {twice the level reads twice, a falling ramp reads below its start} -body {
    set data [ripple_data 1.40 -1e6]
    set means [characterise::period_means $data {vctrl v(vctrl) zr v(zr)} 4e-9 12e-9]
    list [format %.4f [dict get $means vctrl]] [format %.4f [dict get $means zr]]
} -result {1.4000 0.6920}

test period-3 {a node missing from the run, or an empty period, fails} -body {
    set data [ripple_data 0.70 0]
    list [catch {characterise::period_means $data {vcp v(vcp)} 4e-9 12e-9}] \
        [catch {characterise::period_means $data {vctrl v(vctrl)} 12e-9 4e-9}]
} -result {1 1}

test start-1 {a run that starts at its .ic passes, half a millivolt off too} -body {
    characterise::check_start {0 1e-12 2e-12} {0.8320 0.85 0.86} 0.832 vctrl
    characterise::check_start {0 1e-12} {0.8325 0.80} 0.832 vctrl
} -result {}

test start-2 {a start that lost its .ic, or 2 mV off either way, fails} -body {
    set caught {}
    foreach start {0.221 0.834 0.830} {
        lappend caught [catch {characterise::check_start {0 1e-12} [list $start 0.8] 0.832 vctrl}]
    }
    set caught
} -result {1 1 1}

test start-3 {no sample at time 0, no samples, or a garbled value fails} -body {
    list [catch {characterise::check_start {1e-12 2e-12} {0.832 0.832} 0.832 vctrl}] \
        [catch {characterise::check_start {} {} 0.832 vctrl}] \
        [catch {characterise::check_start {0 1e-12} {nan 0.832} 0.832 vctrl}] \
        [catch {characterise::check_start {0 1e-12} {x 0.832} 0.832 vctrl}]
} -result {1 1 1 1}

# the pump's lag deck at its default 10 ps step and at a given one, on a bench's environment
proc lag_tran {args} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_VDD 1.8 SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice
                     SIGNOFF_CORNER tt SIGNOFF_TEMP 27}
    try {
        set deck [characterise::pump_lag_deck {0 1e-9 0} 0.85 0.8e-12 {*}$args]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    return [lsearch -inline -regexp [split $deck \n] {^\.tran }]
}

test lagstep-1 {the lag deck keeps 10 ps by default and takes the step it is given} -body {
    list [lag_tran] [lag_tran 20e-12]
} -result {{.tran 10p 2.6e-08 0 1e-11} {.tran 10p 2.6e-08 0 2e-11}}

# a deck of the model bench on a bench's environment
proc bench_deck {name args} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_VDD 1.8 SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice
                     SIGNOFF_CORNER tt SIGNOFF_TEMP 27}
    try {
        return [split [characterise::$name {*}$args] \n]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

test save-1 {the tuning deck saves exactly the vectors that its output is made of} -body {
    set lines [bench_deck oscillator_deck title {{16 0.8 40e-9} {16 0.85 60e-9}} 0.5]
    set save [lrange [lsearch -inline -regexp $lines {^\.save }] 1 end]
    set made {}
    foreach line [lsearch -all -inline -regexp $lines {^(let|wrdata) }] {
        lappend made {*}[regexp -all -inline {[vi]\([a-z_.]+\)} $line]
    }
    list [lsort $save] [lsort -unique $made] [llength [lsearch -all -regexp $lines {^\.save }]]
} -result {{i(vctl) v(tn) v(tp) v(vctrl) v(xaac.vint)} {i(vctl) v(tn) v(tp) v(vctrl) v(xaac.vint)} 1}

test save-2 {the lag deck saves only the current that its measures integrate and the vcp they read} -body {
    set lag [bench_deck pump_lag_deck {0 1e-9 0} 0.85 0.8e-12]
    set integrated {}
    foreach line $lag {
        if {[regexp {integ (i\([a-z]+\))} $line -> current]} {
            lappend integrated $current
        }
        if {[regexp {find (v\([a-z]+\))} $line -> voltage]} {
            lappend integrated $voltage
        }
    }
    list [lsearch -inline -regexp $lag {^\.save }] [lsort -unique $integrated]
} -result {{.save i(vsense) v(vcp)} {i(vsense) v(vcp)}}

test save-3 {the pump in lock needs the lock window in the netlist} -setup {
    set netlist [makeFile ".subckt cp vdd vss up upb dn dnb iref en vcp\n.ends cp" n.spice]
} -body {
    bench_deck pump_lock_deck 0.85
} -cleanup {
    removeFile n.spice
} -returnCodes error -result {characterise: the netlist has no lockwin}

test timed-1 {a timed part returns its body's result in the caller's scope} -body {
    set x 3
    characterise::timed sum {expr {$x + 4}}
} -result 7
# Reference words as the deck's source takes them, with vdd 1.8 V
proc reference_opts {} {
    return [dict create late 1e-9 shift_at 183e-9 hold_at 24e-9 split 640e-9 limit 1.12e-6]
}

test tail-1 {the second part starts before a stop in a low half period and runs on to the limit} -body {
    set env(SIGNOFF_VDD) 1.8
    lassign [characterise::reference_tail [reference_opts] 150e-12 5e-12] stop words
    set first [loop::ref_pwl 1.8 640e-9 183e-9 [expr {150e-12 - 5e-12 - 1e-9}] 24e-9 145e-12]
    set whole [loop::ref_pwl 1.8 1.12e-6 183e-9 [expr {150e-12 - 5e-12 - 1e-9}] 24e-9 145e-12]
    set before [lindex $words 0]
    set next [lindex $words 2]
    list [format %.3f [expr {$stop * 1e9}]] [expr {$before < $stop && $stop < $next}] \
        [lindex $words 1] [expr {[lsearch -exact -real $first $next] > 0}] \
        [expr {[lindex $words end-1] == [lindex $whole end-1]}] [expr {[llength $words] < 990}]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {631.145 1 1.8 1 1 1}

test tail-2 {a shift of the other sign moves the stop with it} -body {
    set env(SIGNOFF_VDD) 1.8
    lassign [characterise::reference_tail [reference_opts] -300e-12 5e-12] stop words
    format %.3f [expr {$stop * 1e9}]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result 630.695

test tail-3 {a limit too long for one alter, or a split with no period before it, fails} -body {
    set env(SIGNOFF_VDD) 1.8
    list [catch {characterise::reference_tail [dict replace [reference_opts] limit 2e-6] 150e-12 5e-12}] \
        [catch {characterise::reference_tail [dict replace [reference_opts] split 10e-9] 150e-12 5e-12}]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {1 1}

cleanupTests
