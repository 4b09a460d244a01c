# fingers: an extracted netlist with each transistor's identical parallel fingers merged into one device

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

# Identical MOSFETs in parallel become one with m fingers: one model, the same four nodes
# in the same order and the same sizes. We keep each finger's w and areas rather than sum
# them into nf, because the kit's models give every device its own 50 Ohm body resistors
# (rbodymod 1), which nf would share among the fingers. A finger with drain and source
# swapped stays apart, because at Vds = 0 the model splits its channel charge differently.
# mult takes the count too, since it scales only the mismatch. Every other line stays.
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
    set counts [dict create]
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

        set key [list $model {*}$nodes]
        set values {}
        foreach size $sizes {
            if {[dict exists $params $size]} {
                lappend values $size [format %.15g [dict get $params $size]]
            }
        }
        lappend key $values
        dict incr counts $key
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
    foreach key [lsort -dictionary [dict keys $counts]] {
        lassign $key model drain gate source bulk values
        set count [dict get $counts $key]
        while {[dict exists $names [string tolower "xm$n"]]} {
            incr n
        }
        set line "Xm$n $drain $gate $source $bulk $model"
        dict for {size value} $values {
            append line " $size=$value"
        }
        if {$count > 1} {
            append line " m=$count mult=$count"
        }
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

# The value printed under each name as "name = number". A name that is missing, printed
# twice or not a number fails.
proc fingers::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "fingers: $name is printed twice"
        }
        if {![string is double -strict $value] || $value eq "nan" || [string match -nocase *inf* $value]} {
            error "fingers: $name = \"$value\", not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "fingers: no figure $name"
        }
    }
    return $found
}

# Each figure of the merged run against Magic's, as {name magic merged percent}, with the
# difference as a share of Magic's figure
proc fingers::compare {magic merged names} {
    set reference [figures $magic $names]
    set reduced [figures $merged $names]
    set rows {}
    foreach name $names {
        set a [dict get $reference $name]
        set b [dict get $reduced $name]
        if {$a == 0} {
            error "fingers: $name is zero on Magic's netlist"
        }
        lappend rows [list $name $a $b [expr {100.0 * ($b - $a) / abs($a)}]]
    }
    return $rows
}

proc fingers::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# tclsh scripts/fingers.tcl SOURCE TARGET
# tclsh scripts/fingers.tcl compare MAGIC_LOG MERGED_LOG LIMIT_PCT NAME...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "compare"} {
        if {[llength $argv] < 5} {
            puts stderr "usage: tclsh scripts/fingers.tcl compare MAGIC_LOG MERGED_LOG LIMIT_PCT NAME..."
            exit 1
        }
        lassign $argv - magic merged limit
        if {[catch {fingers::compare [fingers::read_text $magic] [fingers::read_text $merged] [lrange $argv 4 end]} rows]} {
            puts stderr $rows
            exit 1
        }
        set status 0
        puts [format "%-12s %14s %14s %10s" figure magic merged diff_pct]
        foreach row $rows {
            lassign $row name a b percent
            set verdict ok
            if {abs($percent) > $limit} {
                set verdict "over $limit %"
                set status 1
            }
            puts [format "%-12s %14.6g %14.6g %+10.4f %s" $name $a $b $percent $verdict]
        }
        exit $status
    }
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
