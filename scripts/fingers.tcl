# fingers: an extracted netlist with each transistor's parallel fingers merged into one device

package require Tcl 8.6

namespace eval fingers {
    namespace export merge merge_file
    variable sizes {w l ad as pd ps nf}
}

# A SPICE line as {name nodes model params}, params a dict of numbers
proc fingers::parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            set key [string tolower $key]
            if {![string is double -strict $value]} {
                error "fingers: $name has $key=\"$value\", not a number"
            }
            if {[dict exists $params $key]} {
                error "fingers: $name gives $key twice"
            }
            dict set params $key $value
        } elseif {[dict size $params] > 0} {
            error "fingers: $name has \"$word\" after its parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "fingers: \"$line\" has no nodes and model"
    }
    list $name [lrange $positional 0 end-1] [lindex $positional end] $params
}

proc fingers::is_mosfet {model} {
    regexp -nocase {^sky130_fd_pr__(special_)?[np]fet_} $model
}

proc fingers::number {value} {
    format %.6g $value
}

# Merge MOSFETs of one model, length, finger width, gate, bulk and drain-source pair, the
# pair either way round. Sizes add up and nf counts the fingers; every other line stays.
proc fingers::merge {text} {
    variable sizes

    # continuation lines joined
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "fingers: a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set kept {}
    set place -1
    set names {}
    set groups [dict create]
    set subckt 0
    set ends 0
    foreach line $lines {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            incr subckt
        } elseif {$first eq ".ends"} {
            incr ends
        }
        if {$first eq "" || [string index $first 0] in {* .}} {
            lappend kept $line
            continue
        }
        lassign [parse_device $line] name nodes model params
        dict set names [string tolower $name] 1
        if {[string index $first 0] ne "x" || ![is_mosfet $model]} {
            lappend kept $line
            continue
        }

        if {[llength $nodes] != 4} {
            error "fingers: MOSFET $name has [llength $nodes] nodes, not 4"
        }
        foreach key [dict keys $params] {
            if {$key ni $sizes} {
                error "fingers: MOSFET $name has $key, which is not merged"
            }
        }
        foreach key {w l} {
            if {![dict exists $params $key] || [dict get $params $key] <= 0} {
                error "fingers: MOSFET $name has no positive $key"
            }
        }
        set count [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        if {$count < 1 || $count != round($count)} {
            error "fingers: MOSFET $name has nf=$count"
        }
        set count [expr {int(round($count))}]

        lassign $nodes drain gate source bulk
        set pair [lsort [list $drain $source]]
        set width [number [expr {[dict get $params w] / $count}]]
        set key [list $model [number [dict get $params l]] $width $gate $bulk {*}$pair]
        if {![dict exists $groups $key]} {
            dict set groups $key {w 0 ad 0 as 0 pd 0 ps 0 nf 0}
        }

        # areas and perimeters follow the terminal they belong to
        set swapped [expr {$drain ne [lindex $pair 0]}]
        foreach size {ad as pd ps} {
            if {![dict exists $params $size]} {
                continue
            }
            set target $size
            if {$swapped} {
                set target [string map {d s s d} $size]
            }
            dict set groups $key $target [expr {[dict get $groups $key $target] + [dict get $params $size]}]
        }
        dict set groups $key w [expr {[dict get $groups $key w] + [dict get $params w]}]
        dict set groups $key nf [expr {[dict get $groups $key nf] + $count}]
        if {$place < 0} {
            set place [llength $kept]
        }
    }
    if {$subckt != 1 || $ends != 1} {
        error "fingers: the netlist holds $subckt .subckt and $ends .ends lines, not one of each"
    }
    if {$place < 0} {
        error "fingers: the netlist holds no MOSFET"
    }

    # merged devices in a fixed order, since Magic's order varies from run to run
    set merged {}
    set n 0
    foreach key [lsort -dictionary [dict keys $groups]] {
        lassign $key model length width gate bulk drain source
        while {[dict exists $names [string tolower "xm$n"]]} {
            incr n
        }
        set sum [dict get $groups $key]
        set line "Xm$n $drain $gate $source $bulk $model"
        foreach size {ad pd as ps} {
            append line " $size=[number [dict get $sum $size]]"
        }
        append line " w=[number [dict get $sum w]] l=$length nf=[dict get $sum nf]"
        lappend merged $line
        incr n
    }
    join [linsert $kept $place {*}$merged] \n
}

proc fingers::merge_file {source target} {
    set f [open $source]
    set text [read $f]
    close $f
    set result [merge $text]
    set f [open $target w]
    puts -nonewline $f $result
    close $f
}

# tclsh scripts/fingers.tcl SOURCE TARGET
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/fingers.tcl SOURCE TARGET"
        exit 1
    }
    if {[catch {fingers::merge_file {*}$argv} message]} {
        puts stderr $message
        file delete [lindex $argv 1]
        exit 1
    }
}
