# tests of bench/lock_post.tcl and bench/cycles_post.tcl on the cases in tests/cases

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# run a post script; returns its exit code, then its stdout and stderr together
proc post {script args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root bench $script] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

proc with_env {names values body} {
    foreach name $names value $values {
        set saved($name) [expr {[info exists ::env($name)] ? $::env($name) : ""}]
        set ::env($name) $value
    }
    try {
        uplevel 1 $body
    } finally {
        foreach name $names {
            if {$saved($name) eq ""} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $saved($name)
            }
        }
    }
}

# lock_post: errors in ps, last ten 3 -5 8 -12 6 -4 2 1 -1 2, last one outside 20 ps at 205 ns;
# their least-squares line rises 0.97 ps over ten cycles (16.24 ps with the last at 30 ps)
test lock-1 {worst of the last ten and the settling time} -body {
    with_env SIGNOFF_VDD 1.8 {post lock_post.tcl [file join $cases lock.txt]}
} -result {0 {phase_err_ps = 12.000
phase_drift_ps = 0.970
settle_us = 0.2050}}

test lock-2 {the file is found in SIGNOFF_DIR} -setup {
    set folder [makeDirectory lock_run]
    file copy -force [file join $cases lock.txt] [file join $folder lock.txt]
} -body {
    with_env {SIGNOFF_VDD SIGNOFF_DIR} [list 1.8 $folder] {post lock_post.tcl}
} -cleanup {
    removeDirectory lock_run
} -result {0 {phase_err_ps = 12.000
phase_drift_ps = 0.970
settle_us = 0.2050}}

test lock-3 {a loop still 30 ps out prints its error and fails} -body {
    with_env SIGNOFF_VDD 1.8 {post lock_post.tcl [file join $cases lock_late.txt]}
} -match glob -result {1 {phase_err_ps = 30.000
phase_drift_ps = 16.242
measure: error still 3*e-11 at the last edge*}}

test lock-4 {a garbled file fails} -body {
    with_env SIGNOFF_VDD 1.8 {post lock_post.tcl [file join $cases lock_garbled.txt]}
} -match glob -result {1 {*non-numeric field "1.2x-3"}}

test lock-5 {a missing file fails} -body {
    with_env SIGNOFF_VDD 1.8 {post lock_post.tcl [file join $cases nofile.txt]}
} -match glob -result {1 {measure: no such file:*}}

test lock-6 {no supply fails} -body {
    with_env SIGNOFF_VDD "" {
        unset ::env(SIGNOFF_VDD)
        post lock_post.tcl [file join $cases lock.txt]
    }
} -match glob -result {1 {*SIGNOFF_VDD*}}

test lock-7 {a file of cycles has no lock columns} -body {
    with_env SIGNOFF_VDD 1.8 {post lock_post.tcl [file join $cases columns.txt]}
} -match glob -result {1 {*has no column "ref"*}}

# cycles_post: one VCO cycle swallowed in the second period, fb 200 ps late, C1 up by
# 20 mV, 9.75 mA at 1.8 V, tap high 480 ps of each ns
test cycles-1 {ratios, sign, power and duty} -body {
    with_env SIGNOFF_VDD 1.8 {post cycles_post.tcl [file join $cases cycles.txt]}
} -result {0 {ratio = 32
ratio = 31
ratio = 32
correction_sign = 1
power_mw = 17.5500
tap_duty_pct = 48.000}}

test cycles-2 {C1 falling against a late fb is the wrong sign} -body {
    with_env SIGNOFF_VDD 1.8 {post cycles_post.tcl [file join $cases cycles_falling.txt]}
} -match glob -result {0 {*correction_sign = 0*}}

test cycles-3 {power scales with the supply} -body {
    with_env SIGNOFF_VDD 1.71 {post cycles_post.tcl [file join $cases cycles.txt]}
} -match glob -result {0 {*power_mw = 16.6725*}}

test cycles-4 {a garbled file fails} -body {
    with_env SIGNOFF_VDD 1.8 {post cycles_post.tcl [file join $cases cycles_garbled.txt]}
} -match glob -result {1 {*line 161 has 6 fields, expected 7}}

test cycles-5 {a lock file lacks the VCO column} -body {
    with_env SIGNOFF_VDD 1.8 {post cycles_post.tcl [file join $cases lock.txt]}
} -match glob -result {1 {*has no column "vco"*}}

cleanupTests
