# tests of the tuning lag: its table in model/characterise.tcl, the model line and model/vco.va

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# table lookup
test table-1 {the point nearest vctrl gives the lag, from either side} -body {
    set characterise::tuning_lag {xx {0.35 {0.10 12e-9} 0.85 {0.05 8e-9 -0.02 90e-9} 1.35 {0.03 5e-9}}}
    list [characterise::tuning_lag xx 0.2] [characterise::tuning_lag xx 0.55] \
        [characterise::tuning_lag xx 0.7] [characterise::tuning_lag xx 1.5]
} -result {{0.10 12e-9} {0.10 12e-9} {0.05 8e-9 -0.02 90e-9} {0.03 5e-9}}

test table-2 {a corner with no lag fails} -body {
    set characterise::tuning_lag {xx {0.85 {0.05 8e-9}}}
    characterise::tuning_lag yy 0.85
} -returnCodes error -match glob -result {*no tuning lag for corner yy*}

test table-3 {an odd list, a garbled share, a zero time constant or an empty point fails} -body {
    set results {}
    foreach lag {{0.05} {0.05x 8e-9} {0.05 0} {}} {
        set characterise::tuning_lag [list xx [list 0.85 $lag]]
        lappend results [catch {characterise::tuning_lag xx 0.85}]
    }
    set results
} -result {1 1 1 1}

# model line
test line-1 {one and two pairs give the parameters, none gives no line} -body {
    list [model::tuning_lag_line {tuning_lag {0.1 1.2e-08}}] \
        [model::tuning_lag_line {tuning_lag {0.1 1.2e-08 -0.03 9e-08}}] [model::tuning_lag_line {}]
} -result {{{+ share1=0.1 tau1=1.2e-08}} {{+ share1=0.1 tau1=1.2e-08 share2=-0.03 tau2=9e-08}} {}}

test line-2 {three pairs or an odd list fail} -body {
    list [catch {model::tuning_lag_line {tuning_lag {0.1 1e-8 0.1 1e-8 0.1 1e-8}}}] \
        [catch {model::tuning_lag_line {tuning_lag {0.1}}}]
} -result {1 1}

# The model alone on a 20 mV vctrl step at 10 ns. dphase rises at (f - f0) / 32, so the
# frequency step is 32 times the change of its slope. Returns the share of the final step
# at 2, 20 and 100 ns after the step.
proc model_step {lagWords} {
    set dir [makeDirectory vco_model]
    set osdi [file join $dir vco.osdi]
    exec openvaf [file join $::root model vco.va] -o $osdi 2>@1
    set deck [join [list "* vco.va tuning lag" \
        ".model vcofit vco a0=0.0577 p1=-0.009 $lagWords" \
        "nvco vctrl 0 0 0 0 0 run fb dphase trun vcofit" \
        "vrun run 0 1.8" "vctl vctrl 0 pwl(0 0.85 10n 0.85 10.01n 0.87)" \
        ".ic v(dphase)=0 v(trun)=0" ".tran 10p 150n 0 10p" ".control" "pre_osdi $osdi" "set num_threads=1" "run" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "wrdata [file join $dir step.txt] v(dphase)" \
        "quit" ".endc" ".end"] \n]
    set chan [open [file join $dir step.sp] w]
    puts $chan $deck
    close $chan
    exec ngspice -b [file join $dir step.sp] > [file join $dir step.log] 2>@1
    set data [measure::read_columns [file join $dir step.txt] {time v(dphase)}]
    set times [dict get $data time]
    set phases [dict get $data v(dphase)]
    proc slope_at {times phases t} {
        set a [measure::value_at $times $phases [expr {$t - 0.5e-9}]]
        set b [measure::value_at $times $phases [expr {$t + 0.5e-9}]]
        expr {32 * ($b - $a) / 1e-9}
    }
    set before [slope_at $times $phases 8e-9]
    set final [expr {[slope_at $times $phases 149e-9] - $before}]
    lmap t {12e-9 30e-9 110e-9} {expr {([slope_at $times $phases $t] - $before) / $final}}
}

test model-1 {no lag steps at once} -body {
    lmap share [model_step ""] {near $share 1.0 0.01}
} -result {1 1 1}

test model-2 {a fifth through 20 ns comes as 1 - 0.2 exp(-t / 20 ns)} -body {
    lassign [model_step "share1=0.2 tau1=20e-9"] s2 s20 s100
    list [near $s2 [expr {1 - 0.2 * exp(-0.1)}] 0.01] [near $s20 [expr {1 - 0.2 * exp(-1.0)}] 0.01] \
        [near $s100 [expr {1 - 0.2 * exp(-5.0)}] 0.01]
} -result {1 1 1}

test model-3 {an overshooting second pair adds with its sign} -body {
    lassign [model_step "share1=0.2 tau1=20e-9 share2=-0.1 tau2=40e-9"] s2 s20
    list [near $s2 [expr {1 - 0.2 * exp(-0.1) + 0.1 * exp(-0.05)}] 0.01] \
        [near $s20 [expr {1 - 0.2 * exp(-1.0) + 0.1 * exp(-0.5)}] 0.01]
} -result {1 1}

cleanupTests
