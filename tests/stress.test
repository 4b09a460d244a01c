# tests of scripts/stress.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts stress.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

set cells [read_case stress_cells.spice]

# devices and nodes
test devices-1 {FETs of a cell with their pins, a continued line joined, passives left out} -body {
    stress::devices $cells pair
} -result {{vdd tp tn vtail} {{xm_tail sky130_fd_pr__pfet_01v8 vs vtail vdd vdd} {xm_p sky130_fd_pr__pfet_01v8 tp tn vs vs}}}

test devices-2 {a missing cell fails} -body {
    stress::devices $cells nocell
} -returnCodes error -match glob -result {*no subcircuit nocell*}

test devices-3 {a cell without FETs fails} -body {
    stress::devices $cells passive
} -returnCodes error -match glob -result {*has no FETs*}

test node-1 {ports map to the top's nets, inner nodes take the prefix, ground is 0} -body {
    set ports {a b g vss}
    list [stress::node x1 $ports {na nb ng 0} a] [stress::node x1 $ports {na nb ng 0} vss] \
        [stress::node x1 $ports {na nb ng 0} inner]
} -result {v(na) 0 v(x1.inner)}

# figures from a log
test parse-1 {figures by device and kind, the larger junction figure kept} -body {
    set f [stress::parse [read_case stress_log.txt] {xcore.xm_p xbank.xm_sw4}]
    list [dict get $f xbank.xm_sw4 vgd] [dict get $f xcore.xm_p jfwd] [dict get $f xbank.xm_sw4 jfwd]
} -result {2.050000e+00 -1.000000e-02 -2.100000e-01}

test parse-2 {a garbled number fails} -body {
    stress::parse [read_case stress_garbled.txt] {xcore.xm_p xbank.xm_sw4}
} -returnCodes error -match glob -result {*not a number*}

test parse-3 {a missing figure fails} -body {
    stress::parse [read_case stress_missing.txt] {xcore.xm_p xbank.xm_sw4}
} -returnCodes error -match glob -result {*no vgd figure for xbank.xm_sw4*}

test parse-4 {an unknown kind fails} -body {
    stress::parse "stress x.m vxy 1.0" {}
} -returnCodes error -match glob -result {*garbled line*}

# worst of two runs, either order
test worst-1 {the larger of unequal values is kept in both orders} -body {
    set a {x.m {vgd 1.2 vds 0.4}}
    set b {x.m {vgd 0.9 vds 0.7}}
    list [stress::worst $a $b] [stress::worst $b $a]
} -result {{x.m {vgd 1.2 vds 0.7}} {x.m {vgd 1.2 vds 0.7}}}

test over-1 {only terminal voltages above 1.95 V are listed} -body {
    stress::over [stress::parse [read_case stress_log.txt] {}]
} -result {{xbank.xm_sw4 vgd 2.050000e+00}}

# start-up line
test startup-1 {the larger peak magnitude in either order, the late swing and vint's move} -body {
    lassign [stress::startup "x\nstartup 1.2 -1.5 1.1E-08 0.81 -0.79 0.4312 0.4301\n"] p1 t1 s1 m1
    lassign [stress::startup "startup 1.5 -1.2 1.1E-08 0.79 -0.81 0.4301 0.4312"] p2 t2 s2 m2
    list $p1 $p2 $t1 $s1 $s2 [near $m1 -0.0011 1e-9] [near $m2 0.0011 1e-9]
} -result {1.5 1.5 1.1E-08 0.81 0.81 1 1}

test startup-2 {a start-up line short of a field fails} -body {
    stress::startup "startup 1.2 -1.5 1.1E-08 0.81 -0.79 0.4312"
} -returnCodes error -match glob -result {*garbled start-up line*}

test startup-3 {a log without the line fails} -body {
    stress::startup "Circuit: x\n"
} -returnCodes error -match glob -result {*no start-up line*}

# the control lines on a known waveform, through ngspice with stand-in FETs
set runDir [makeDirectory stress]
set env(SIGNOFF_DIR) $runDir

test control-1 {known terminal waveforms give their worst voltages, nFET and pFET junction signs} -body {
    lassign [stress::devices $cells switch] ports devices
    lassign [stress::control x1 $ports {na nb ng 0} $devices] lines saves
    lassign [stress::devices $cells pair] pairPorts pairDevices
    lassign [stress::control x2 $pairPorts {pvdd pa pb ptail} $pairDevices] pairLines pairSaves
    set deck [join [list "* stress control test" \
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1" "r1 d s 1meg" "r2 g b 1meg" ".ends" \
        ".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1" "r1 d s 1meg" "r2 g b 1meg" ".ends" \
        ".subckt sky130_fd_pr__res_high_po_0p35 a b c l=1" "r1 a b 1meg" ".ends" \
        ".subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1" "c1 a b 1f" ".ends" \
        [string trimright $cells] \
        "x1 na nb ng 0 switch" "va na 0 sin(1.0 0.5 1g)" "vb nb 0 0.2" "vg ng 0 1.8" \
        "x2 pvdd pa pb ptail pair" "vvdd pvdd 0 1.8" "vpa pa 0 sin(0 0.4 1g)" "vpb pb 0 sin(0 -0.4 1g)" \
        "vt ptail 0 0.3" \
        ".tran 5p 4n" ".control" "run" "save all" {*}$lines {*}$pairLines "quit" ".endc" ".end"] \n]
    set log [dict get [spice::simulate $deck control] log]
    set f [stress::parse $log {x1.xm_sw x2.xm_tail x2.xm_p}]
    # switch: d = 1 + 0.5 sin, g = 1.8, s = 0.2, b = 0
    # pair: vs sits at (1.8 + tp + tn) / 3 = 0.6 V through the stand-ins' resistors. xm_p has
    # d = tp = 0.4 sin, g = tn = -0.4 sin and s = b = vs; the tail's source sits on its body.
    list [near [dict get $f x1.xm_sw vgs] 1.6 1e-3] [near [dict get $f x1.xm_sw vgd] 1.3 1e-3] \
        [near [dict get $f x1.xm_sw vds] 1.3 1e-3] [near [dict get $f x1.xm_sw vgb] 1.8 1e-3] \
        [near [dict get $f x1.xm_sw jfwd] -0.2 1e-3] [near [dict get $f x2.xm_p vgd] 0.8 1e-3] \
        [near [dict get $f x2.xm_p vgs] 1.0 1e-3] [near [dict get $f x2.xm_tail jfwd] 0.0 1e-3] \
        [near [dict get $f x2.xm_p jfwd] 0.0 1e-3]
} -result {1 1 1 1 1 1 1 1 1}

test control-2 {a window reads its own span, beside the whole run under another tag} -body {
    lassign [stress::devices $cells switch] ports devices
    lassign [stress::control x1 $ports {na nb ng 0} $devices] whole saves
    lassign [stress::control x1 $ports {na nb ng 0} $devices {3e-9 4e-9} settled] late saves
    set deck [join [list "* stress window test" \
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1" "r1 d s 1meg" "r2 g b 1meg" ".ends" \
        [string trimright $cells] \
        "x1 na nb ng 0 switch" "va na 0 pwl(0 0.5 1n 1.5 2n 0.7 4n 0.7)" "vb nb 0 0.2" "vg ng 0 1.8" \
        ".tran 5p 4n" ".control" "run" {*}$whole {*}$late "quit" ".endc" ".end"] \n]
    set log [dict get [spice::simulate $deck window] log]
    set all [stress::parse $log {x1.xm_sw}]
    set end [stress::parse $log {x1.xm_sw} settled]
    # vds = a - 0.2: 1.3 V at 1 ns, 0.5 V over the window; vgd = 1.8 - a: 1.3 V at 0, 1.1 V late
    list [near [dict get $all x1.xm_sw vds] 1.3 1e-3] [near [dict get $end x1.xm_sw vds] 0.5 1e-3] \
        [near [dict get $all x1.xm_sw vgd] 1.3 1e-3] [near [dict get $end x1.xm_sw vgd] 1.1 1e-3]
} -result {1 1 1 1}

cleanupTests
