# bankcap: band overlap from the bank and varactor capacitance at both vctrl ends

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] osc_sweep.tcl]

namespace eval bankcap {
    namespace export read_log figures
}

# Lines "bankcap code N vctrl V cdiff_ff C" of the deck's log, as a dict of the
# capacitances at the low and high vctrl end in code order. Every code 0 .. codes-1 must
# appear once at each end.
proc bankcap::read_log {path {codes 32} {ends {0.35 1.35}}} {
    set f [open $path]
    set text [read $f]
    close $f
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "bankcap *" $line]} {
            continue
        }
        if {[llength $line] != 7 || [lindex $line 1] ne "code" || [lindex $line 3] ne "vctrl"
                || [lindex $line 5] ne "cdiff_ff"} {
            error "bankcap: unreadable line \"$line\" in $path"
        }
        lassign $line - - code - vctrl - cap
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "bankcap: code \"$code\" out of 0-[expr {$codes - 1}] in $path"
        }
        set end [lsearch -real $ends $vctrl]
        if {![string is double -strict $vctrl] || $end < 0} {
            error "bankcap: vctrl \"$vctrl\" is not one of $ends in $path"
        }
        if {![string is double -strict $cap] || !($cap > 0)} {
            error "bankcap: capacitance \"$cap\" at code $code is not a positive number in $path"
        }
        if {[dict exists $values $code,$end]} {
            error "bankcap: code $code at vctrl $vctrl appears twice in $path"
        }
        dict set values $code,$end $cap
    }
    set low {}
    set high {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach end {0 1} {
            if {![dict exists $values $code,$end]} {
                error "bankcap: no capacitance for code $code at vctrl [lindex $ends $end] in $path"
            }
        }
        lappend low [dict get $values $code,0]
        lappend high [dict get $values $code,1]
    }
    return [dict create low $low high $high]
}

# least overlap of adjacent codes' ranges as a share of the narrower, its lower code, and the span
proc bankcap::figures {low high} {
    set r [osc_sweep::band_figures $low $high]
    return [dict create overlap_min_pct [dict get $r overlap_min_pct] \
        overlap_code [lindex [dict get $r overlap_pair] 0] \
        cdiff_min_ff [dict get $r f_low] cdiff_max_ff [dict get $r f_high]]
}

# post script of the bankcap bench: figures from run.log in the run folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "bankcap: SIGNOFF_DIR is not set; run this through signoff"
        exit 1
    }
    if {[catch {
        set data [bankcap::read_log [file join $env(SIGNOFF_DIR) run.log]]
        set r [bankcap::figures [dict get $data low] [dict get $data high]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "overlap_min_pct = %.2f" [dict get $r overlap_min_pct]]
    puts "overlap_code = [dict get $r overlap_code]"
    puts [format "cdiff_min_ff = %.1f" [dict get $r cdiff_min_ff]]
    puts [format "cdiff_max_ff = %.1f" [dict get $r cdiff_max_ff]]
}
