# tests of the figure reader in scripts/crossings.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases]

test figures-1 {printed figures come back by name and in order, other lines are left out} -body {
    crossings::read_figures [file join $cases figures_log.txt]
} -result {t_c1 1.194775e-07 n_clk 120 ratio_q 2 q_duty_pct 55.7488 leak_idle_pa_at_0.35 -2.33435 i_dut_ua 5.49232e+01}

test figures-2 {a log with an ngspice error fails even where figures were printed} -body {
    crossings::read_figures [file join $cases figures_error.txt]
} -returnCodes error -match glob -result {*reports a failed simulation}

test figures-3 {a log with no figures fails} -body {
    crossings::read_figures [file join $cases figures_none.txt]
} -returnCodes error -match glob -result {*holds no figures}

test figures-4 {a missing log fails} -body {
    crossings::read_figures [file join $cases nolog.txt]
} -returnCodes error -match glob -result {crossings: no such log: *nolog.txt}

cleanupTests
