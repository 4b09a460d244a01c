# This script generated bankcap_log.txt, bankcap_reversed.txt, bankcap_short.txt and bankcap_garbled.txt here (tclsh tests/cases/make_bankcap_cases.tcl).

set folder [file dirname [info script]]

# 100 fF of tuning a code and 10 fF steps, with a 40 fF step from code 15 to 16
proc cap {code vctrl} {
    set c [expr {1200.0 + 10.0 * $code + ($code >= 16 ? 30.0 : 0.0)}]
    if {$vctrl == 0.35} {
        set c [expr {$c + 100.0}]
    }
    return [format %.2f $c]
}

proc lines {} {
    set out {}
    foreach vctrl {0.35 1.35} {
        for {set code 0} {$code < 32} {incr code} {
            lappend out "bankcap code $code vctrl $vctrl cdiff_ff [cap $code $vctrl]"
        }
    }
    return $out
}

proc write {name body} {
    set f [open [file join $::folder $name] w]
    puts $f "Circuit: * bankcap"
    puts $f "vbv_v = 1.454300e+00"
    puts $f [join $body \n]
    puts $f "ngspice-42 done"
    close $f
}

set all [lines]
write bankcap_log.txt $all
write bankcap_reversed.txt [lreverse $all]
write bankcap_short.txt [lrange $all 0 end-1]
write bankcap_garbled.txt [lreplace $all 40 40 "bankcap code 8 vctrl 1.35 cdiff_ff nan"]
