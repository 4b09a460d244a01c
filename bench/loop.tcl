# loop: deck writer shared by the lock and cycles benches

namespace eval loop {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Presets near lock at each corner: band code for 4.0 GHz from the osc bench, vctrl and
    # AAC state from the settled lock bench, and the error of the first fb edge after a
    # restart (latency), from the lock bench's first error less the shift it asked for.
    variable presets {
        tt {code 13 vctrl 0.883 vaac 0.503 latency 60e-12}
        ss {code 4 vctrl 0.825 vaac 0.499 latency 474e-12}
        ff {code 24 vctrl 0.857 vaac 0.546 latency -96e-12}
    }
}

proc loop::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "loop: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc loop::preset {corner} {
    variable presets
    if {![dict exists $presets $corner]} {
        error "loop: no preset for corner $corner"
    }
    return [dict get $presets $corner]
}

# ref_clk edges every 8 ns from 2 ns; from shiftAt on they move by shift
proc loop::ref_pwl {vdd tstop shiftAt shift} {
    set period 8e-9
    set edge 100e-12
    set points {0 0}
    set t 2e-9
    while {$t < $tstop} {
        set start $t
        if {$t >= $shiftAt} {set start [expr {$t + $shift}]}
        lappend points [expr {$start - $edge/2}] 0 [expr {$start + $edge/2}] $vdd
        lappend points [expr {$start + $period/2 - $edge/2}] $vdd [expr {$start + $period/2 + $edge/2}] 0
        set t [expr {$t + $period}]
    }
    return $points
}

# kit cells of the bench drivers and the top, from the kit's netlist; the leaves bring their own
proc loop::kit_cells {names} {
    set path [file join [loop::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $path]; set text [read $f]; close $f
    set out {}
    foreach name $names {
        set start [string first "\n.subckt $name " $text]
        if {$start < 0} {
            error "loop: $name is not in $path"
        }
        set end [string first "\n.ends" $text $start]
        set block [string range $text [expr {$start + 1}] [expr {$end + 5}]]
        lappend out $block
    }
    return [join $out \n]
}

proc loop::deck {opts} {
    variable root
    set corner [loop::env SIGNOFF_CORNER]
    set vdd [loop::env SIGNOFF_VDD]
    set p [loop::preset $corner]
    set code [dict get $p code]
    set tstop [dict get $opts tstop]

    set lines [list "* [dict get $opts title]" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        ".include $root/ip/pll4g.spice" \
        [loop::kit_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__inv_1}] ""]

    lappend lines "* supplies, the IP apart from the bench drivers" "vdd vdd 0 $vdd" "vbench vbench 0 $vdd" ""

    # ref_clk through a kit inverter; the source is inverted to give rising edges on the grid
    set pwl [loop::ref_pwl $vdd $tstop [dict get $opts shift_at] [dict get $opts shift]]
    set inverted {}
    foreach {t v} $pwl {lappend inverted $t [expr {$vdd - $v}]}
    lappend lines "* reference" "vrefsrc refsrc 0 pwl([join $inverted { }])" \
        "xrefdrv refsrc 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2" ""

    # run and pump enable edges through kit inverters
    set trun [dict get $opts t_run]
    set tpump [dict get $opts t_pump]
    lappend lines "* control" \
        "vrunsrc runsrc 0 pwl(0 $vdd $trun $vdd [expr {$trun + 100e-12}] 0)" \
        "xrundrv runsrc 0 0 vbench vbench run sky130_fd_sc_hd__inv_2" \
        "vpumpsrc pumpsrc 0 pwl(0 $vdd $tpump $vdd [expr {$tpump + 100e-12}] 0)" \
        "xpumpdrv pumpsrc 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2" \
        "xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1" ""

    set bits {}
    for {set i 0} {$i < 5} {incr i} {
        lappend bits [expr {($code >> $i) & 1 ? "hi" : "lo"}]
    }
    lappend lines "* the IP, band code $code" \
        "xpll vdd 0 ref_clk hi pump_en run lo lo [join $bits { }] clk4g_p clk4g_n clk1g clk_ctl fb2 late lo window_high window_low pll4g" \
        "cl4p clk4g_p 0 50f" "cl4n clk4g_n 0 50f" "clspine clk1g 0 200f" \
        "clctl clk_ctl 0 20f" "clfb2 fb2 0 10f" ""

    lappend lines "* preset state" \
        ".ic v(xpll.vctrl)=[dict get $p vctrl] v(xpll.vcp)=[dict get $p vctrl] v(xpll.xlpf.zr)=[dict get $p vctrl]" \
        ".ic v(xpll.xaac.vint)=[dict get $p vaac] v(xpll.vtail)=[dict get $p vaac]" \
        ".ic v(xpll.tp)=0.05 v(xpll.tn)=-0.05" ""

    lappend lines ".options method=trap" \
        ".tran [dict get $opts tstep] $tstop [dict get $opts tstart] [dict get $opts maxstep]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save [join [dict get $opts save] { }]" "run" \
        {*}[dict get $opts after] "quit" ".endc" ".end"
    return [join $lines \n]
}

# ref_clk shift that leaves fb late by the given time, from the chain latency
proc loop::offset {late} {
    set p [loop::preset [loop::env SIGNOFF_CORNER]]
    return [expr {[dict get $p latency] - $late}]
}

# ngspice in the run folder, one thread; any error line voids the run
proc loop::simulate {deckText name} {
    set dir [loop::env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f $deckText; close $f
    set log [file join $dir $name.log]
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck'" > $log 2>@1} msg]} {
        error "loop: ngspice failed on $deck ($msg), see $log"
    }
    set f [open $log]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation interrupted|Timestep too small|singular matrix} $line]} {
            error "loop: ngspice reported '$line' in $log"
        }
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}
