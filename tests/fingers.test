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

proc compared {magic merged} {
    fingers::compare [fingers::read_text [file join $::cases $magic]] \
        [fingers::read_text [file join $::cases $merged]] {f_ghz vpk_v}
}

proc rounded {rows} {
    lmap row $rows {lreplace $row 3 3 [format %.4f [lindex $row 3]]}
}

test compare-1 {figures in any order give the merged run's difference from Magic's, with its sign} -body {
    rounded [compared fingers_magic_log.txt fingers_merged_log.txt]
} -result {{f_ghz 4.000000 4.002000 0.0500} {vpk_v 0.800000 0.799200 -0.1000}}

test compare-2 {the order of the two runs sets the sign} -body {
    rounded [compared fingers_merged_log.txt fingers_magic_log.txt]
} -result {{f_ghz 4.002000 4.000000 -0.0500} {vpk_v 0.799200 0.800000 0.1001}}

test compare-3 {half the tank capacitance reads 41 % high in frequency and fails the command} -body {
    set rows [rounded [compared fingers_magic_log.txt fingers_halved_log.txt]]
    set code [catch {exec tclsh [file join $root scripts fingers.tcl] compare \
        [file join $cases fingers_magic_log.txt] [file join $cases fingers_halved_log.txt] 0.1 f_ghz vpk_v} output]
    list $rows $code
} -result {{{f_ghz 4.000000 5.656854 41.4214} {vpk_v 0.800000 0.800000 0.0000}} 1}

test compare-4 {runs within the limit pass the command} -body {
    exec tclsh [file join $root scripts fingers.tcl] compare \
        [file join $cases fingers_magic_log.txt] [file join $cases fingers_merged_log.txt] 0.11 f_ghz vpk_v
} -match glob -result {*f_ghz*+0.0500 ok*vpk_v*-0.1000 ok}

test compare-5 {a figure that is no number fails} -body {
    compared fingers_magic_log.txt fingers_garbled_log.txt
} -returnCodes error -match glob -result {*f_ghz = "4.0e", not a number*}

test compare-6 {a figure printed twice fails} -body {
    compared fingers_twice_log.txt fingers_magic_log.txt
} -returnCodes error -match glob -result {*f_ghz is printed twice*}

test compare-7 {a missing figure fails} -body {
    compared fingers_magic_log.txt fingers_known.spice
} -returnCodes error -match glob -result {*no figure f_ghz*}

test compare-8 {a missing log fails the command} -body {
    catch {exec tclsh [file join $root scripts fingers.tcl] compare \
        [file join $cases nofile.txt] [file join $cases fingers_merged_log.txt] 0.1 f_ghz vpk_v}
} -result 1

cleanupTests
