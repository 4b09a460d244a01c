#!/usr/bin/env tclsh
# logic_unit: Icarus cases of the logic around a behavioural plant, expectations from band.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts band.tcl]

set sources {
    rtl/pll_pkg.sv rtl/synchroniser.sv rtl/reset_sync.sv rtl/fcount.sv rtl/band_search.sv
    rtl/lockdet.sv rtl/seq.sv rtl/regs.sv rtl/pll_logic.sv
}

# name, band 0 frequency at vmid, band step, Kvco, drift after the search, override band, events
set cases {
    {ramp        4.265e9 20e6 150e6 0      -1 1}
    {step_down   4.335e9 35e6 100e6 0      -1 0}
    {drift_up    4.265e9 20e6 150e6 -30e6  -1 0}
    {top_end     5.0e9   20e6 150e6 0      -1 0}
    {no_band     3.95e9  20e6 150e6 0      -1 0}
    {override    4.265e9 20e6 150e6 0      10 0}
}

# search result and final band by the Tcl rule; the window check uses the lock voltage
proc expected {fTop fStep kvco drift override} {
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [expr {$fTop - $code * $fStep}]
    }
    lassign [band::search $freqs] code fail
    if {$override >= 0} {
        return [list $code $fail $override 0]
    }
    if {$fail} {
        return [list $code $fail $code 1]
    }
    set f [expr {[lindex $freqs $code] + $drift}]
    set vlock [expr {0.85 + (4.0e9 - $f) / $kvco}]
    lassign [band::window_step $code $vlock] final stepFail
    return [list $code $fail $final $stepFail]
}

proc main {} {
    global root sources cases
    set build [file join $root build logic_unit]
    file mkdir $build
    set image [file join $build logic_unit.vvp]
    set files [lmap f $sources {file join $root $f}]
    exec iverilog -g2012 -o $image {*}$files [file join $root bench logic_unit.sv] 2>@1

    set total 0
    foreach c $cases {
        lassign $c name fTop fStep kvco drift override events
        lassign [expected $fTop $fStep $kvco $drift $override] code fail final calFail
        set output [exec vvp -n $image +f_top=$fTop +f_step=$fStep +kvco=$kvco +drift=$drift \
            +expect_code=$code +expect_fail=$fail +expect_band=$final \
            +expect_cal_fail=$calFail +override_band=$override +events=$events 2>@1]
        puts "== $name"
        puts $output
        if {![regexp {failures = (\d+)} $output -> n]} {
            error "logic_unit: case $name printed no failure count"
        }
        incr total $n
    }
    puts "failures = $total"
    return $total
}

if {[catch main total]} {
    puts stderr $total
    exit 1
}
exit [expr {$total > 0}]
