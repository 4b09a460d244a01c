# Drawing primitives shared by the cell scripts, in um on Magic's 5 nm grid

snap internal

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# vias from one metal to another, centred on (x, y), each metal 0.05 um beyond its cuts
proc stack {x y from to {size 0.4}} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.05}]
    for {set i [lsearch $layers $from]} {$i <= [lsearch $layers $to]} {incr i} {
        if {$i > 0} {
            rect [lindex $layers $i] [expr {$x - $pad}] [expr {$y - $pad}] \
                [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        rect [lindex $cuts $i] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a kit device from its generator; w is the width of one finger
proc device {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
}

# an instance with its origin at (x, y); orient is "" or a getcell orientation (h, v, 180)
proc place {cell name x y {orient ""}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# MIM plates in two columns centred on x from y up, bottom contacts facing out so that
# the top plates join across the middle on metal 4 and the bottom plates on metal 3;
# returns the outline
proc plates {name count side x y} {
    set cell [device cap_mim_m3_1 w $side l $side]
    set pitch [expr {$side + 1.6}]
    set columns [expr {min($count, 2)}]
    set rows [expr {($count + 1) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set column [expr {$columns == 1 ? 0 : ($i % 2 == 0 ? -1 : 1)}]
        set cx [expr {$x + $column * $pitch / 2.0}]
        set cy [expr {$y + 0.2 + $side / 2.0 + ($i / 2) * $pitch}]
        place $cell $name$i [expr {$cx + ($column < 0 ? -0.73 : 0.73)}] $cy [expr {$column < 0 ? "h" : ""}]
    }
    set half [expr {($columns - 1) * $pitch / 2.0 + $side / 2.0}]
    set top [expr {$y + $rows * $pitch - 1.2}]
    set outline [list [expr {$x - $half - ($columns == 1 ? 0.2 : 1.66)}] $y [expr {$x + $half + 1.66}] $top]
    rect m3 {*}$outline
    rect m4 [expr {$x - $half + 0.195}] [expr {$y + 0.395}] [expr {$x + $half - 0.195}] [expr {$top - 0.395}]
    return $outline
}

# res_high_po_0p35 folded into an even number of segments near 20 um, both ends at one side;
# Magic reads its length as segments * l - 4.29 + 0.13 segments. A segment length on the
# 5 nm grid but off the 10 nm one reads 0.35 um long from the GDS, so it is kept on 10 nm.
proc snake {length} {
    set segments [expr {max(4, 2 * round($length / 40.0))}]
    set l [format %.2f [expr {($length + 4.29 - 0.13 * $segments) / $segments}]]
    return [list [device res_high_po_0p35 l $l nx $segments snake 1] $segments $l]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# write the cell with its device cells, then leave Magic
proc finish {cell folder} {
    file mkdir $folder
    cd $folder
    set cells [lsearch -all -inline -not [cellname list allcells] (UNNAMED)]
    writeall force {*}$cells
    gds write $cell.gds
    quit -noprompt
}
