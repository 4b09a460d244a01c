# bank: interleaved unit plates a side, switches and their bias in bands between the columns
source [file join [file dirname [info script]] draw.tcl]

set bits 5
set unit 3.8
# top plate contacts cover this share of a plate, on its outer side: Magic counts metal 4
# over a MIM as coupling to its bottom plate, which the MIM's own top plate shields
set contact 30
set finger 6.5
set bias_length 19
# fixed capacitor in two halves, one above the other, facing opposite ways
set fixed_side 13.95
# hold capacitor plates for voff, in a grid of two columns
set hold_plates 4
set hold_side 22
set divider {r_btop 24.1 vdd voff r_bbot 33.6 voff vss}

# plate pitch in the column and band pitch between the columns
set slot 5.4
set band 30.0
# bands bottom up; every bit's trunk then passes its own switch
set band_order {3 1 0 2 4}

# x positions from the centre line: bias resistors, rails, trunks, plate columns
set resistor_x 7.2
set rail_b 9.3
set rail_vss 9.5
set rail_voff 11.2
set trunk_inner 15.5
set trunk_pitch 2.4
set plate_inner [expr {$trunk_inner + 1.0 + $bits * $trunk_pitch + 1.0}]

# slot s of 1 .. 2^bits - 1 holds bit (bits - 1 - trailing zeros of s), so every bit is centred
proc slot_bit {s bits} {
    set zeros 0
    while {$s % 2 == 0} {
        set s [expr {$s / 2}]
        incr zeros
    }
    return [expr {$bits - 1 - $zeros}]
}

cellname create bank
load bank

set unit_cell [device cap_mim_m3_1 w $unit l $unit ccov +$contact]
set bias_cell [device res_high_po_0p35 l $bias_length]
set pull_up [device pfet_01v8 w 1 l 0.15 nf 1 topc 0 viagt 100]
set pull_down [device nfet_01v8 w 0.5 l 0.15 nf 1 botc 0 viagb 100]

# heights: divider at the bottom, then the plate columns with the bands beside them
set column_y 30.0
set slots [expr {(1 << $bits) - 1}]
set column_top [expr {$column_y + ($slots - 1) * $slot}]
set centre [expr {($column_y + $column_top) / 2.0}]
set plate_x [expr {$plate_inner + $unit / 2.0 + 1.66}]
set half_unit [expr {$unit / 2.0}]

# unit plates; bottom plates reach their bit's trunk on metal 3
set trunk_span {}
for {set s 1} {$s <= $slots} {incr s} {
    set k [slot_bit $s $bits]
    set y [expr {$column_y + ($s - 1) * $slot}]
    foreach side {-1 1} tank {p n} {
        set cx [expr {$side * $plate_x}]
        set name xc_$tank${k}_$s
        place $unit_cell $name [expr {$cx - $side * 0.73}] $y [expr {$side > 0 ? "h" : ""}]
        set trunk [expr {$side * ($trunk_inner + 0.5 + $k * $trunk_pitch + 0.5)}]
        rect m3 [expr {$side * ($plate_inner + 0.1)}] [expr {$y - 0.25}] [expr {$trunk - $side * 0.25}] [expr {$y + 0.25}]
        stack $trunk $y m2 m3
    }
    dict lappend trunk_span $k $y
}

# a dummy plate at each end of both columns, both plates on the tank node
foreach y [list [expr {$column_y - $slot}] [expr {$column_top + $slot}]] end {bottom top} {
    foreach side {-1 1} tank {p n} {
        set cx [expr {$side * $plate_x}]
        place $unit_cell xc_dummy_$tank$end [expr {$cx - $side * 0.73}] $y [expr {$side > 0 ? "h" : ""}]
        rect m3 [expr {$cx + $side * ($half_unit + 0.1)}] [expr {$y - 0.5}] [expr {$cx + $side * ($half_unit + 2.2)}] [expr {$y + 0.5}]
        stack [expr {$cx + $side * ($half_unit + 1.7)}] $y m3 m4
    }
}

# bands: switch, its drain bias and the bias inverter
set band_y {}
for {set i 0} {$i < $bits} {incr i} {
    set k [lindex $band_order $i]
    set fingers [expr {1 << $k}]
    set y [expr {$centre + ($i - ($bits - 1) / 2.0) * $band + 10.0}]
    dict set band_y $k $y
    set reach [expr {$fingers * 0.24}]
    set top [expr {$finger / 2.0}]
    set b_x [expr {-($rail_b + 0.3 + $k * 1.2)}]
    set switch [device nfet_01v8 w $finger l 0.15 nf $fingers viagb 100]
    place $switch xm_sw$k 0 $y

    # drains on even strips to the p side, sources on odd strips to the n side
    set y_d [expr {$y + 1.2}]
    set y_s [expr {$y - 1.2}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {($j - $fingers / 2.0) * 0.48}]
        set yv [expr {$j % 2 == 0 ? $y_d : $y_s}]
        rect m1 [expr {$x - 0.13}] [expr {$yv - 0.6}] [expr {$x + 0.13}] [expr {$yv + 0.6}]
        rect via1 [expr {$x - 0.13}] [expr {$yv - 0.5}] [expr {$x + 0.13}] [expr {$yv + 0.5}]
    }
    foreach side {-1 1} tank {p n} yv [list $y_d $y_s] {
        set trunk [expr {$side * ($trunk_inner + 0.5 + $k * $trunk_pitch + 0.5)}]
        rect m2 [expr {-$side * ($reach + 0.3)}] [expr {$yv - 0.5}] [expr {$side * $trunk_inner}] [expr {$yv + 0.5}]
        stack [expr {$side * $trunk_inner}] $yv m1 m2
        rect m1 [expr {$side * $trunk_inner}] [expr {$yv - 0.25}] $trunk [expr {$yv + 0.25}]
        stack $trunk $yv m1 m2
        dict lappend trunk_span $k $yv

        # drain bias resistor, top end on the link
        set rx [expr {$side * $resistor_x}]
        place $bias_cell xr_$tank$k $rx [expr {$yv - $bias_length / 2.0 - 1.0}]
        stack $rx $yv m1 m2
    }

    # gate rows above and below the fingers, out past the ring to the b rail
    set gate_x [expr {-($reach + 1.4)}]
    foreach edge {1 -1} {
        set row_y [expr {$y + $edge * ($top + 0.31)}]
        if {$fingers == 1} {
            set first 0
            set last 0
        } else {
            set first [expr {$edge > 0 ? 1 : 0}]
            set last [expr {$edge > 0 ? $fingers - 1 : $fingers - 2}]
        }
        set far [expr {($last - ($fingers - 1) / 2.0) * 0.48 + 0.145}]
        rect m1 $gate_x [expr {$row_y - 0.15}] $far [expr {$row_y + 0.15}]
        stack $gate_x $row_y m1 m2
        rect m2 $b_x [expr {$row_y - 0.15}] $gate_x [expr {$row_y + 0.15}]
        stack $b_x $row_y m2 m3
    }

    # switch ring to vss
    set ring_y [expr {$y - $top - 0.9}]
    rect m1 [expr {$reach - 0.25}] [expr {$ring_y - 0.5}] [expr {$reach + 0.25}] [expr {$ring_y + 0.2}]
    stack $reach [expr {$ring_y - 0.25}] m1 m2
    rect m2 $reach [expr {$ring_y - 0.4}] $rail_vss [expr {$ring_y - 0.1}]
    stack $rail_vss [expr {$ring_y - 0.25}] m2 m3

    # inverter: pull-down on the left, pull-up on the right, output bb to both resistors
    set yn [expr {$y - 7.0}]
    set yp [expr {$yn - 0.1}]
    place $pull_down xm_in$k -1.6 $yn
    place $pull_up xm_ip$k 1.6 $yp
    rect m1 -1.935 [expr {$yn - 0.8}] -1.705 [expr {$yn - 0.405}]
    rect m1 1.705 [expr {$yp + 0.68}] 1.935 [expr {$yp + 1.05}]
    rect m1 -1.495 [expr {$yn - 0.27}] 1.495 [expr {$yn - 0.04}]
    stack 0.7 [expr {$yn - 0.155}] m1 m3
    rect m3 [expr {-$resistor_x - 0.25}] [expr {$yn - 0.405}] [expr {$resistor_x + 0.25}] [expr {$yn + 0.095}]
    foreach side {-1 1} yv [list $y_d $y_s] {
        set rx [expr {$side * $resistor_x}]
        rect m3 [expr {$rx - 0.25}] [expr {$yv - $bias_length - 2.0}] [expr {$rx + 0.25}] [expr {$yn + 0.095}]
        stack $rx [expr {$yv - $bias_length - 2.0}] m1 m3
    }

    # inverter gates to the b rail
    rect m1 -1.745 [expr {$yn + 0.255}] -1.455 [expr {$yn + 0.85}]
    stack -1.6 [expr {$yn + 0.62}] m1 m2 0.26
    rect m1 1.455 [expr {$yn - 1.3}] 1.745 [expr {$yn - 0.625}]
    stack 1.6 [expr {$yn - 1.05}] m1 m2 0.26
    rect m2 $b_x [expr {$yn + 0.47}] 0.15 [expr {$yn + 0.77}]
    rect m2 -0.15 [expr {$yn - 1.2}] 0.15 [expr {$yn + 0.77}]
    rect m2 -0.15 [expr {$yn - 1.2}] 1.78 [expr {$yn - 0.9}]
    stack $b_x [expr {$yn + 0.62}] m2 m3

    # inverter rings: pull-down to vss, pull-up source and well to voff
    rect m1 -1.85 [expr {$yn - 1.9}] -1.35 [expr {$yn - 0.765}]
    stack -1.6 [expr {$yn - 1.65}] m1 m2
    rect m2 -1.6 [expr {$yn - 1.8}] $rail_vss [expr {$yn - 1.5}]
    stack $rail_vss [expr {$yn - 1.65}] m2 m3
    rect m1 1.35 [expr {$yp + 1.04}] 1.85 [expr {$yp + 2.1}]
    stack 1.6 [expr {$yp + 1.85}] m1 m2
    rect m2 1.6 [expr {$yp + 1.7}] $rail_voff [expr {$yp + 2.0}]
    stack $rail_voff [expr {$yp + 1.85}] m2 m3

    # b rail from the bottom edge to the top gate row
    rect m3 [expr {$b_x - 0.3}] 0 [expr {$b_x + 0.3}] [expr {$y + $top + 0.56}]
}

# trunks on metal 2, each over its own plates and link
for {set k 0} {$k < $bits} {incr k} {
    set ys [dict get $trunk_span $k]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    foreach side {-1 1} {
        set trunk [expr {$side * ($trunk_inner + 0.5 + $k * $trunk_pitch + 0.5)}]
        rect m2 [expr {$trunk - 0.3}] $low [expr {$trunk + 0.3}] $high
    }
}

# rails
set rail_top [expr {[tcl::mathfunc::max {*}[dict values $band_y]] + 4.0}]
rect m3 [expr {$rail_vss - 0.5}] 0 [expr {$rail_vss + 0.5}] $rail_top
rect m3 [expr {$rail_voff - 0.5}] 8.0 [expr {$rail_voff + 0.5}] $rail_top

# tank sheets over the top plates, joined at the top
set width [expr {max(($unit - 0.4) * $contact / 100.0, 0.32)}]
set sheet_in [expr {$plate_x + $half_unit - 0.205 - $width}]
set sheet_out [expr {$plate_x + $half_unit + 3.0}]
set sheet_bottom [expr {$column_y - $slot - $half_unit + 0.195}]

# hold capacitor for voff above the columns: top plates voff, bottom plates vss
set hold_y [expr {max($rail_top, $column_top + $slot + $half_unit + 0.2) + 2.0}]
set hold_top [lindex [plates xc_boff $hold_plates $hold_side 0 $hold_y] 3]
rect m3 [expr {$rail_vss - 0.5}] [expr {$rail_top - 1.0}] [expr {$rail_vss + 0.5}] [expr {$hold_y + 1.0}]
stack $rail_voff [expr {$rail_top - 0.5}] m3 m4
rect m4 [expr {$rail_voff - 0.25}] [expr {$rail_top - 1.0}] [expr {$rail_voff + 0.25}] [expr {$hold_y + 2.0}]

# fixed capacitor at the top: the lower half has tp on its top plate and its bottom contact
# to the right, the upper half is its mirror image with tn on its top plate
set half_fixed [expr {$fixed_side / 2.0}]
set fixed [device cap_mim_m3_1 w $fixed_side l $fixed_side ccov +20]
set fixed_y {}
foreach i {0 1} side {1 -1} {
    set y [expr {$hold_top + 2.0 + $half_fixed + $i * ($fixed_side + 2.4)}]
    lappend fixed_y $y
    place $fixed xc_fix$i [expr {$side * 0.73}] $y [expr {$side < 0 ? "h" : ""}]
    rect m4 [expr {-$side * $sheet_out}] [expr {$y - 2.0}] [expr {-$side * ($half_fixed - 1.0)}] [expr {$y + 2.0}]
    rect m4 [expr {$side * ($half_fixed + 1.16)}] [expr {$y - 2.0}] [expr {$side * $sheet_out}] [expr {$y + 2.0}]
}
set sheet_top [expr {[lindex $fixed_y end] + 2.0}]
foreach side {-1 1} {
    rect m4 [expr {$side * $sheet_in}] $sheet_bottom [expr {$side * $sheet_out}] $sheet_top
}

# divider for voff under the columns, both ends of each snake facing up
set pad_top 26.0
set edge -8.0
foreach {name length high low} $divider {
    lassign [snake $length] cell segments l
    set width [expr {$segments * 0.83 + 1.07}]
    set cx [expr {$edge + $width / 2.0}]
    set edge [expr {$edge + $width + 2.0}]
    place $cell $name $cx [expr {$pad_top - $l / 2.0}] v
    set reach [expr {($segments - 1) * 0.415}]
    foreach net [list $high $low] px [list [expr {$cx - $reach}] [expr {$cx + $reach}]] {
        rect m1 [expr {$px - 0.2}] [expr {$pad_top - 2.1}] [expr {$px + 0.2}] [expr {$pad_top - 0.1}]
        rect mcon [expr {$px - 0.145}] [expr {$pad_top - 2.0}] [expr {$px + 0.145}] [expr {$pad_top - 0.2}]
        switch $net {
            vdd {
                stack $px [expr {$pad_top - 1.0}] m1 m3
                rect m3 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] [expr {$pad_top - 1.0}]
                set vdd_x $px
            }
            voff {
                stack $px [expr {$pad_top - 1.0}] m1 m2
                rect m2 $px [expr {$pad_top - 1.15}] $rail_voff [expr {$pad_top - 0.85}]
            }
            vss {
                rect m1 $px [expr {$pad_top - 0.4}] $rail_vss [expr {$pad_top - 0.1}]
                stack $rail_vss [expr {$pad_top - 0.25}] m1 m3
            }
        }
    }
}
stack $rail_voff [expr {$pad_top - 1.0}] m2 m3

# ports
pin tp 1 m4 [expr {-$sheet_out}] [expr {$sheet_top - 1.0}] [expr {-$sheet_in}] $sheet_top
pin tn 2 m4 $sheet_in [expr {$sheet_top - 1.0}] $sheet_out $sheet_top
for {set k 0} {$k < $bits} {incr k} {
    set b_x [expr {-($rail_b + 0.3 + $k * 1.2)}]
    pin b$k [expr {3 + $k}] m3 [expr {$b_x - 0.3}] 0 [expr {$b_x + 0.3}] 0.6
}
pin vdd [expr {3 + $bits}] m3 [expr {$vdd_x - 0.3}] 0 [expr {$vdd_x + 0.3}] 0.6
pin vss [expr {4 + $bits}] m3 [expr {$rail_vss - 0.5}] 0 [expr {$rail_vss + 0.5}] 0.6

finish bank build/layout
