# band: the logic's band rule, for benches that pick a band from oscillator frequencies

package require Tcl 8.6

namespace eval band {
    namespace export count search window_step

    # clk_ctl is ref_clk / 2; the counter takes both edges of fb/2 over 192 clk_ctl cycles
    variable fref 125e6
    variable ndiv 32
    variable window_cycles 192
    variable target_hz 4.0e9
    variable vmid 0.85
    variable half_window 0.125
}

# edges of fb/2 counted in one window at oscillator frequency f
proc band::count {f} {
    variable fref
    variable ndiv
    variable window_cycles
    if {![string is double -strict $f] || [catch {expr {$f > 0}} positive] || !$positive} {
        error "band: frequency \"$f\" is not a positive number"
    }
    set window [expr {$window_cycles * 2.0 / $fref}]
    return [expr {int(floor($f / $ndiv * $window + 1e-9))}]
}

# binary search, MSB first: a bit stays set while its trial band still counts the target.
# Band 0 has the least capacitance, so the result is the highest code at or above target.
# Returns {code fail}; fail is 1 when even band 0 counts below target.
proc band::search {freqs} {
    variable target_hz
    if {[llength $freqs] != 32} {
        error "band: 32 frequencies are needed, got [llength $freqs]"
    }
    set target [band::count $target_hz]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[band::count [lindex $freqs $trial]] >= $target} {
            set code $trial
        }
    }
    set fail [expr {[band::count [lindex $freqs $code]] < $target}]
    return [list $code $fail]
}

# window check after the first lock: vctrl above the window means the band is too slow at
# vmid, so step to less capacitance (code - 1); below it, code + 1.
# Returns {code fail}; fail is 1 when the step would leave 0-31.
proc band::window_step {code vctrl} {
    variable vmid
    variable half_window
    if {$vctrl > $vmid + $half_window} {
        set code [expr {$code - 1}]
    } elseif {$vctrl < $vmid - $half_window} {
        set code [expr {$code + 1}]
    }
    if {$code < 0 || $code > 31} {
        return [list [expr {max(0, min(31, $code))}] 1]
    }
    return [list $code 0]
}
