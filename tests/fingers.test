# tests of scripts/fingers.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fingers.tcl]
set cases [file join $root tests cases]

proc merged {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    fingers::merge $text
}

proc mosfets {text} {
    lsearch -all -inline -regexp [split $text \n] {fet_}
}

test merge-1 {three identical fingers make one device of m=3; an edge finger and a reversed one stay apart} -body {
    mosfets [merged fingers_known.spice]
} -result {{Xm0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3 m=3 mult=3} {Xm1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=1.2 pd=3 ps=8} {Xm2 b g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3}}

test merge-2 {capacitors, resistors and the subcircuit lines stay as they were} -body {
    lrange [split [merged fingers_known.spice] \n] 0 end-1
} -result {{* one switch in five fingers, extracted by Magic} {.subckt sw a b g vss} {Xm0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3 m=3 mult=3} {Xm1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=1.2 pd=3 ps=8} {Xm2 b g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3} {X1 tp a sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8} {X4 a b vss sky130_fd_pr__res_high_po_0p35 l=19} {Cw0 a b 1.5e-15} {Cw1 a g 2.5e-16} {Rsubstrate untied_substrate 0 1m} {.ends sw}}

test merge-3 {other lengths, gates, widths, models and bodies stay apart; w=2.0 joins w=2} -body {
    mosfets [merged fingers_apart.spice]
} -result {{Xm0 a g b vdd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3} {Xm1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3} {Xm2 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.5 as=0.5 pd=3 ps=3} {Xm3 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3 m=2 mult=2} {Xm4 a h b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3} {Xm5 a g b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3}}

test merge-4 {the order of the input lines does not change the output} -body {
    set f [open [file join $cases fingers_apart.spice]]
    set lines [split [string trim [read $f]] \n]
    close $f
    set reversed [list {*}[lrange $lines 0 1] {*}[lreverse [lrange $lines 2 end-1]] [lindex $lines end]]
    expr {[fingers::merge [join $reversed \n]] eq [fingers::merge [join $lines \n]]}
} -result 1

test garbled-1 {a width that is no number fails} -body {
    merged fingers_garbled.spice
} -returnCodes error -match glob -result {*X0 has w="2u0", not a number*}

test garbled-2 {a netlist cut short fails} -body {
    merged fingers_cut.spice
} -returnCodes error -match glob -result {*X2 has 3 nodes, not 4*}

test garbled-3 {a multiplier fails rather than being dropped} -body {
    merged fingers_multiplied.spice
} -returnCodes error -match glob -result {*X0 has m, which is not merged*}

test garbled-4 {a missing file fails and writes nothing} -body {
    set target [file join [temporaryDirectory] fingers_out.spice]
    file delete $target
    list [catch {fingers::merge_file [file join $cases nofile.spice] $target}] [file exists $target]
} -result {1 0}

cleanupTests
