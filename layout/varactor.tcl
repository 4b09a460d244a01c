# varactor: three accumulation groups a side under their coupling MIMs, bias chain below
source [file join [file dirname [info script]] draw.tcl]

# groups from the centre outwards: name, MIM side, pfet fingers of 5 um, gate resistor, bias net
set groups {
    c 14.8 7 5.05 vbv
    b 14.8 7 5.05 vbb
    a 17.7 10 3.54 vba
}
set finger 5
set gate_length 0.5
set pitch 0.79

# top plate contacts cover this share of a plate, on its inner side: Magic counts metal 4
# over a MIM as coupling to its bottom plate, which the MIM's own top plate shields
set contact 30

# bias chain under the lines, from the centre outwards: name, length, inner net, outer net
set chain_p {
    r_top 36.84 vbv vbb
    r_sp 19 vsd tp
    r_dp 199.9 vba tp
}
set chain_n {
    r_mid 70.95 vbb vba
    r_sn 19 vsd tn
    r_dn 199.9 vba tn
}
set lines {vba vbb vbv}

# bypass of the divider taps to vbv under the chain: name, tap, plates, side of one plate
set bypass {
    xc_bb vbb 6 28.5
    xc_ba vba 6 28.5
}

set inner 4.0
set gap 2.0
set channel 2.5

cellname create varactor
load varactor

# heights, bottom up
set longest 0
foreach {name length a b} [concat $chain_p $chain_n] {
    lassign [snake $length] cell segments l
    set longest [expr {max($longest, $l)}]
}
set base 1.0
set grids {}
foreach {name tap count plate} $bypass {
    set half [expr {$plate + 0.8 + 1.66}]
    lappend grids $name $tap $count $plate $half
    set base [expr {max($base, 1.0 + ($count / 2) * ($plate + 1.6) - 1.2 + 2.0)}]
}
set pad_top [expr {$base + $longest + 0.8}]
set line_y {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    lappend line_y [expr {$pad_top + 2.3 + 1.2 * $i}]
}
set gate_longest 0
foreach {name side fingers rlength net} $groups {
    set gate_longest [expr {max($gate_longest, $rlength)}]
}
set ring_top [expr {[lindex $line_y end] + 2.1 + $gate_longest + 5.71}]
set fet_y [expr {$ring_top + 5.0}]
set plate_bottom [expr {$fet_y + 3.595 + 2.5}]
set widest 0
foreach {name side fingers rlength net} $groups {
    set widest [expr {max($widest, $side)}]
}
set bar_y [expr {$plate_bottom + $widest + 1.5}]

# columns, mirrored about x = 0; the p side MIMs are flipped so their bottom contacts face out
set edge [expr {-$inner + 0.2}]
set fets {}
foreach {name side fingers rlength net} $groups {
    set x [expr {$edge - 0.2 - $side / 2.0}]
    set edge [expr {$x - $side / 2.0 - 1.66 - $gap}]
    set plate [device cap_mim_m3_1 w $side l $side ccov +$contact]
    set width [expr {max(($side - 0.4) * $contact / 100.0, 0.32) + 0.01}]
    set fet [device pfet_01v8 w $finger l $gate_length nf $fingers viagb 100]
    set res [device res_high_po_0p35 l $rlength]
    set py [expr {$plate_bottom + $side / 2.0}]
    set half [expr {($fingers - 1) / 2.0 * $pitch + 0.23}]
    foreach s {-1 1} tank {p n} top {tp tn} {
        set cx [expr {$s * -$x}]
        place $plate xc_$name$tank [expr {$cx + $s * 0.73}] $py [expr {$s < 0 ? "h" : ""}]
        place $fet xm_$name$tank $cx $fet_y
        place $res xr_$name$tank $cx [expr {$ring_top - $rlength / 2.0 - 2.855}]

        # top plate up to the tank bar
        set inner_edge [expr {$cx - $s * ($side / 2.0 - 0.195)}]
        rect m4 $inner_edge [expr {$py + $side / 2.0 - 0.195}] [expr {$inner_edge + $s * $width}] [expr {$bar_y + 1.0}]

        # gate node: bottom plate down over the pfet to its resistor
        rect m3 [expr {$cx - 0.5}] [expr {$ring_top - 2.055}] [expr {$cx + 0.5}] $py
        rect m1 [expr {$cx - $half}] [expr {$fet_y + 2.705}] [expr {$cx + $half}] [expr {$fet_y + 2.935}]
        rect m1 [expr {$cx - 0.2}] [expr {$fet_y + 2.705}] [expr {$cx + 0.2}] [expr {$fet_y + 4.1}]
        stack $cx [expr {$fet_y + 3.9}] m1 m3
        stack $cx [expr {$ring_top - 1.855}] m1 m3

        # sources and drains onto the vsd bus
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
            rect m1 [expr {$sx - 0.13}] [expr {$fet_y - 0.5}] [expr {$sx + 0.13}] [expr {$fet_y + 0.5}]
            rect via1 [expr {$sx - 0.13}] [expr {$fet_y - 0.4}] [expr {$sx + 0.13}] [expr {$fet_y + 0.4}]
        }

        # gate resistor down to its bias line
        set ly [lindex $line_y [lsearch $lines $net]]
        rect m1 [expr {$cx - 0.2}] [expr {$ly - 0.3}] [expr {$cx + 0.2}] [expr {$ring_top - $rlength - 3.955}]
        stack $cx $ly m1 m2
        lappend fets [expr {$cx - $half - 1.0}] [expr {$cx + $half + 1.0}]
    }
}
set outer [expr {-$edge - $gap}]
set left [expr {-$outer - 3.5}]
set right [expr {$outer + 3.5}]

# vsd bus, vctrl line at the wells' ring, bias lines
set fet_left [tcl::mathfunc::min {*}$fets]
set fet_right [tcl::mathfunc::max {*}$fets]
rect m2 $fet_left [expr {$fet_y - 0.5}] $fet_right [expr {$fet_y + 0.5}]
rect m1 $fet_left [expr {$fet_y - 3.8}] $fet_right [expr {$fet_y - 3.215}]
foreach y $line_y {
    rect m2 [expr {-$outer}] [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
}

# tank bars and the edge strips down to the chain
foreach s {-1 1} top {tp tn} {
    rect m4 [expr {$s * $inner * 0.5}] $bar_y [expr {$s * ($outer + 3.5)}] [expr {$bar_y + 2.0}]
    rect m4 [expr {$s * ($outer + 1.5)}] [expr {$pad_top - 1.6}] [expr {$s * ($outer + 3.5)}] [expr {$bar_y + 2.0}]
}

# bias chain: snakes flipped so both ends face the lines
foreach s {-1 1} chain [list $chain_p $chain_n] {
    set edge $channel
    foreach {name length near far} $chain {
        lassign [snake $length] cell segments l
        set width [expr {$segments * 0.83 + 1.07}]
        set cx [expr {$s * ($edge + $width / 2.0)}]
        set edge [expr {$edge + $width + 1.0}]
        place $cell $name $cx [expr {$pad_top - $l / 2.0}] v
        set reach [expr {($segments - 1) * 0.415}]
        foreach net [list $near $far] px [list [expr {$cx - $s * $reach}] [expr {$cx + $s * $reach}]] {
            rect m1 [expr {$px - 0.2}] [expr {$pad_top - 2.1}] [expr {$px + 0.2}] [expr {$pad_top - 0.1}]
            rect mcon [expr {$px - 0.145}] [expr {$pad_top - 2.0}] [expr {$px + 0.145}] [expr {$pad_top - 0.2}]
            set py [expr {$pad_top - 1.0}]
            if {$net in $lines} {
                set ly [lindex $line_y [lsearch $lines $net]]
                rect m1 [expr {$px - 0.2}] [expr {$pad_top - 2.0}] [expr {$px + 0.2}] [expr {$ly + 0.3}]
                stack $px $ly m1 m2
            } elseif {$net eq "vsd"} {
                stack $px $py m1 m3
                rect m3 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] $fet_y
                stack $px $fet_y m2 m3
            } else {
                stack $px $py m1 m4
                rect m4 [expr {$s * ($outer + 2.0)}] [expr {$pad_top - 1.6}] [expr {$px - $s * 0.3}] [expr {$pad_top - 0.4}]
            }
        }
    }
}

# bypass plates, p side tap on the left; bottom plates on vbv, top plates up to their line
set s -1
foreach {name tap count plate half} $grids {
    set outline [plates $name $count $plate [expr {$s * ($half + 0.5)}] 1.0]
    set rx [expr {$s * 3.0}]
    set ly [lindex $line_y [lsearch $lines $tap]]
    rect m4 [expr {$rx - 0.4}] [expr {[lindex $outline 3] - 2.0}] [expr {$rx + 0.4}] $ly
    stack $rx $ly m2 m4
    rect m3 -0.6 1.0 0.6 [lindex $outline 3]
    set s 1
}

# ports: tank bars on m4, vctrl and vbv at the bottom edge
set vbv_y [lindex $line_y [lsearch $lines vbv]]
pin tp 1 m4 [expr {-$outer - 3.5}] [expr {$bar_y + 1.0}] [expr {-$inner * 0.5}] [expr {$bar_y + 2.0}]
pin tn 2 m4 [expr {$inner * 0.5}] [expr {$bar_y + 1.0}] [expr {$outer + 3.5}] [expr {$bar_y + 2.0}]
rect m1 -0.3 0 0.3 [expr {$fet_y - 3.5}]
pin vctrl 3 m1 -0.3 0 0.3 0.6
rect m3 1.0 0 2.0 $vbv_y
stack 1.5 $vbv_y m2 m3
pin vbv 4 m3 1.0 0 2.0 0.6

finish varactor build/layout
