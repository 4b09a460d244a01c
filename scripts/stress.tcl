# stress: worst terminal voltages of a cell's FETs over a transient

package require Tcl 8.6

namespace eval stress {
    namespace export devices control parse worst over
    # the kit's 1.8 V devices hold their models for VDS and VGS up to this
    variable rating 1.95
    variable kinds {vgs vgd vds vgb jfwd}
}

# FETs of one subcircuit in a netlist's text: {name model d g s b} each, with the ports of
# the subcircuit as its second element: {ports devices}. Continuation lines are joined.
proc stress::devices {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports ""
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ni {x m}} continue
        set model ""
        foreach word [lrange $words 5 end] {
            if {[regexp {^sky130_fd_pr__[np]fet_} $word]} {
                set model $word
                break
            }
        }
        if {$model ne "" && [lindex $words 5] eq $model} {
            lappend devices [list [lindex $words 0] $model {*}[lrange $words 1 4]]
        }
    }
    if {$ports eq ""} {
        error "stress: no subcircuit $cell in the netlist"
    }
    if {[llength $devices] == 0} {
        error "stress: subcircuit $cell has no FETs"
    }
    return [list $ports $devices]
}

# ngspice expression of a subcircuit node seen from the top: a port takes the top's net it
# is connected to, an inner node the instance's prefix, ground the number 0
proc stress::node {instance ports connections node} {
    set index [lsearch -exact $ports $node]
    if {$index >= 0} {
        set node [lindex $connections $index]
        if {$node in {0 gnd}} {
            return 0
        }
        return "v($node)"
    }
    return "v($instance.$node)"
}

# Control lines that print "TAG LABEL KIND VALUE" for each device of an instance: the largest
# |vgs|, |vgd|, |vds| and |vgb|, and jfwd, the most that a drain or source junction is
# forward-biased (negative when it never is). With a window {from to} the figures cover that
# span of the run alone, otherwise the whole run. Returns {lines saves}.
proc stress::control {instance ports connections devices {window {}} {tag stress}} {
    set lines {}
    set saves {}
    set k 0
    foreach device $devices {
        lassign $device name model d g s b
        set label $instance.$name
        foreach pin {d g s b} {
            set $pin [stress::node $instance $ports $connections [set $pin]]
            if {[set $pin] ne "0"} {
                lappend saves [set $pin]
            }
        }
        # an nFET's junction conducts with its body above drain or source, a pFET's below
        set sign [expr {[string match *nfet* $model] ? "" : "-"}]
        set items [list vgs "abs($g - $s)" vgd "abs($g - $d)" vds "abs($d - $s)" vgb "abs($g - $b)" \
            jfwd "$sign\($b - $d\)" jfwd "$sign\($b - $s\)"]
        set names {}
        foreach {kind expression} $items {
            set value ${tag}_$k
            if {[string first v( $expression] < 0} {
                lappend lines "let $value = $expression"
            } elseif {[llength $window] == 2} {
                lappend lines "let ${value}_wave = $expression" \
                    "meas tran $value max ${value}_wave from=[lindex $window 0] to=[lindex $window 1]"
            } else {
                lappend lines "let $value = vecmax($expression)"
            }
            dict lappend names $kind "\$&$value"
            incr k
        }
        dict for {kind values} $names {
            lappend lines "echo $tag $label $kind [join $values { }]"
        }
    }
    return [list $lines [lsort -unique $saves]]
}

# Figures from a log: dict label -> dict kind -> value, from the lines of one tag. A jfwd line
# carries two values (drain, source), and the larger is kept. A garbled or missing figure fails.
proc stress::parse {text labels {tag stress}} {
    variable kinds
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        lassign $words - label kind
        set values [lrange $words 3 end]
        if {$kind ni $kinds || [llength $values] != ($kind eq "jfwd" ? 2 : 1)} {
            error "stress: garbled line \"$line\""
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "stress: \"$value\" in \"$line\" is not a number"
            }
        }
        dict set result $label $kind [tcl::mathfunc::max {*}$values]
    }
    foreach label $labels {
        foreach kind $kinds {
            if {![dict exists $result $label $kind]} {
                error "stress: no $kind figure for $label"
            }
        }
    }
    return $result
}

# worst of two figure dicts, key by key; a key in one only is kept
proc stress::worst {a b} {
    set result $a
    dict for {label figures} $b {
        dict for {kind value} $figures {
            if {![dict exists $result $label $kind] || $value > [dict get $result $label $kind]} {
                dict set result $label $kind $value
            }
        }
    }
    return $result
}

# labels and kinds above the rating, as {label kind value}, terminal voltages only
proc stress::over {figures} {
    variable rating
    set result {}
    dict for {label kinds} $figures {
        dict for {kind value} $kinds {
            if {$kind ne "jfwd" && $value > $rating} {
                lappend result [list $label $kind $value]
            }
        }
    }
    return $result
}

# Start-up figures from the log line "startup PEAK_POS PEAK_NEG PEAK_TIME LATE_POS LATE_NEG
# VINT_BEFORE VINT_END": {peak peak_time settled vint_move}, the peaks as magnitudes of the
# differential swing, settled over the late window, vint_move from before to the end.
proc stress::startup {text} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "startup"} continue
        set values [lrange $words 1 end]
        if {[llength $values] != 7} {
            error "stress: garbled start-up line \"$line\""
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "stress: \"$value\" in \"$line\" is not a number"
            }
        }
        lassign $values pos neg time latePos lateNeg vintBefore vintEnd
        return [list [expr {max($pos, -$neg)}] $time [expr {max($latePos, -$lateNeg)}] \
            [expr {$vintEnd - $vintBefore}]]
    }
    error "stress: no start-up line in the log"
}
