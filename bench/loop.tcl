# loop: decks and runs shared by the lock and cycles benches

set loopHere [file dirname [file normalize [info script]]]
source [file join $loopHere .. scripts measure.tcl]
source [file join $loopHere .. scripts band.tcl]
source [file join $loopHere .. scripts spice.tcl]

namespace eval loop {
    variable root [file normalize [file join $::loopHere ..]]

    # Oscillator sweep schedule in seconds. The AAC settles first at code 0, then each code
    # holds for the dwell of the highest bit that it turns on and is counted over the last
    # window of it. A bank bit turns on only once its drains have fallen from vdd through
    # the 20 kOhm bias, which takes about 6 ns for bit 4, and bits 3 and 4 need some 20 ns
    # more to reach their full capacitance. The varactors follow a vctrl step within 3 ns.
    variable sweep {
        step 5e-12 enable 2e-9 settle 250e-9 window 2.5e-9
        dwell {4.5e-9 6.5e-9 8.5e-9 20e-9 30e-9}
        code_settle 32.5e-9 vctrl_settle 7.5e-9 slope_step 0.1 final_settle 40e-9 stop 1.5e-6
    }

    # Lock points allowed for the agree bench's edge bands. The 1 ns step lifts vctrl about
    # 0.3 V above its lock point (the pump's kick through R1) and barely below it, so the
    # high end keeps the larger margin and the whole step stays inside the window that the
    # pump and band fits cover.
    variable edge_limits {vlow 0.35 vhigh 1.35 below 0.05 above 0.30 tries 8}
}

proc loop::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "loop: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# ref_clk edges every 8 ns from 2 ns; from shiftAt on they move by shift, and from holdAt
# up to shiftAt by hold
proc loop::ref_pwl {vdd tstop shiftAt shift {holdAt {}} {hold 0}} {
    set period 8e-9
    set edge 100e-12
    set points {0 0}
    set t 2e-9
    while {$t < $tstop} {
        set start $t
        if {$t >= $shiftAt} {
            set start [expr {$t + $shift}]
        } elseif {$holdAt ne "" && $t >= $holdAt} {
            set start [expr {$t + $hold}]
        }
        lappend points [expr {$start - $edge/2}] 0 [expr {$start + $edge/2}] $vdd
        lappend points [expr {$start + $period/2 - $edge/2}] $vdd [expr {$start + $period/2 + $edge/2}] 0
        set t [expr {$t + $period}]
    }
    return $points
}

proc loop::bits {code} {
    set bits {}
    for {set i 0} {$i < 5} {incr i} {
        lappend bits [expr {($code >> $i) & 1}]
    }
    return $bits
}

# whole loop from the sweep's state: dict with code, vctrl, vint and vtail, and optionally
# vcp and zr (C1) where they differ from vctrl
proc loop::deck {opts state} {
    variable root
    set vdd [loop::env SIGNOFF_VDD]
    set code [dict get $state code]
    set vctrl [dict get $state vctrl]
    set tstop [dict get $opts tstop]

    set lines [list "* [dict get $opts title]" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        ".include $root/ip/pll4g.spice" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__inv_1}] ""]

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

    set levels {}
    foreach bit [loop::bits $code] {
        lappend levels [expr {$bit ? "hi" : "lo"}]
    }
    set ports [list vdd 0 ref_clk hi pump_en run lo lo {*}$levels clk4g_p clk4g_n clk1g clk_ctl fb2 \
        late lo window_high window_low]
    lappend lines "* the IP, band code $code" "xpll [join $ports { }] pll4g" [spice::bias_nodeset xpll.xbias] \
        "cl4p clk4g_p 0 50f" "cl4n clk4g_n 0 50f" "clspine clk1g 0 200f" \
        "clctl clk_ctl 0 20f" "clfb2 fb2 0 10f" ""

    set vcp [expr {[dict exists $state vcp] ? [dict get $state vcp] : $vctrl}]
    set zr [expr {[dict exists $state zr] ? [dict get $state zr] : $vctrl}]
    lappend lines "* state from the oscillator sweep" \
        ".ic v(xpll.vctrl)=$vctrl v(xpll.vcp)=$vcp v(xpll.xlpf.zr)=$zr" \
        ".ic v(xpll.xaac.vint)=[dict get $state vint] v(xpll.vtail)=[dict get $state vtail]" \
        ".ic v(xpll.tp)=0.05 v(xpll.tn)=-0.05" ""

    # 1 TOhm from every node to ground, under 2 pA. Without it the loop's operating point at
    # ff -40 C failed source stepping with the lock window's arming latches in, and ngspice's
    # transient op then lost the .ic on vctrl (0.22 V for 0.83 V).
    lappend lines ".options method=trap" ".options rshunt=1e12" \
        ".tran [dict get $opts tstep] $tstop [dict get $opts tstart] [dict get $opts maxstep]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save [join [dict get $opts save] { }]" "run" \
        {*}[dict get $opts after] "quit" ".endc" ".end"
    return [join $lines \n]
}

# batch run; returns the wall time in s
proc loop::simulate {deckText name} {
    return [dict get [spice::simulate $deckText $name] wall]
}

# Restart latency: the deck of the run that follows, with the pump off and no ref_clk
# shift, up to the first fb edge after the release. Returns {latency wall}.
proc loop::latency {opts state name} {
    set vdd [loop::env SIGNOFF_VDD]
    set tstop [expr {[dict get $opts shift_at] + 8e-9}]
    set pre [dict merge $opts [dict create title "$name: restart latency, pump off" \
        tstop $tstop tstart 0 t_pump 1 shift 0 \
        save {v(ref_clk) v(xpll.fb)} \
        after [list "let ref = v(ref_clk)" "let fb = v(xpll.fb)" "wrdata $name.txt ref fb"]]]
    set wall [loop::simulate [loop::deck $pre $state] $name]

    set data [measure::read_columns [file join [loop::env SIGNOFF_DIR] $name.txt] {time ref fb}]
    set times [dict get $data time]
    set level [expr {$vdd / 2.0}]
    set refEdges [measure::crossings $times [dict get $data ref] $level rise]
    set fbEdges [measure::crossings $times [dict get $data fb] $level rise]
    set latency [measure::first_edge_error $refEdges $fbEdges [dict get $opts t_run]]
    return [list $latency $wall]
}

# ---- oscillator sweep --------------------------------------------------------------------

# oscillator with its load and the bias block; sources are set between stops
proc loop::sweep_deck {} {
    variable root
    set vdd [loop::env SIGNOFF_VDD]
    set lines [list "* sweep: oscillator over the band codes at [loop::env SIGNOFF_CORNER]" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        [spice::kit_cells {sky130_fd_sc_hd__inv_2}] ""]

    lappend lines "* supply" "vdd vdd 0 $vdd" ""

    lappend lines "* bias block from t = 0; iref into the pump's diode" \
        "vbiasin biasin 0 dc 0" \
        "xibias biasin 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2" \
        "xbias vdd 0 bias_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias" [spice::bias_nodeset xbias] \
        "xmiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16" ""

    # inputs are inverted by the kit inverters; code 0 to start
    lappend lines "* band code, enable, hold and divider reset through kit inverters"
    for {set i 0} {$i < 5} {incr i} {
        lappend lines "vb$i b${i}in 0 dc $vdd" "xib$i b${i}in 0 0 vdd vdd b$i sky130_fd_sc_hd__inv_2"
    }
    set enable [dict get $loop::sweep enable]
    lappend lines "venin enin 0 pwl(0 $vdd $enable $vdd [expr {$enable + 100e-12}] 0)" \
        "xien enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2" \
        "vholdin holdin 0 dc $vdd" "xihold holdin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2" \
        "vrstin rstin 0 dc $vdd" "xirst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2" ""

    lappend lines "* tuning voltage, set to vmid at the first stop" "vctl vctrl 0 dc 0.85" ""

    lappend lines "* tank with the top's wire loads" \
        "xcoil tp tn 0 coil" \
        "xcore vdd tp tn vtail en vco_core" \
        "xvar tp tn vctrl vbv varactor" \
        "xbank tp tn b0 b1 b2 b3 b4 vdd 0 bank" \
        "xaac vdd 0 tp tn vref en hold vtail aac" \
        "ctp tp 0 4f" "ctn tn 0 4f" "cvtail vtail 0 5f" ""

    lappend lines "* load: buffer, first divider, clk4g pads" \
        "xbuf vdd 0 tp tn vbn vcm clkp clkn vco_buf" \
        "cclkp clkp 0 50f" "cclkn clkn 0 50f" \
        "xdiv vdd 0 clkn clkp vbn rst d2p d2n cml_div2" \
        "cd2p d2p 0 20f" "cd2n d2n 0 20f" ""

    lappend lines "* start-up kick, 100 uA for 0.3 ns" \
        "ikick 0 tp pwl(0 0 [expr {$enable + 0.2e-9}] 0 [expr {$enable + 0.25e-9}] 100u [expr {$enable + 0.5e-9}] 100u [expr {$enable + 0.55e-9}] 0)" ""

    lappend lines ".options method=trap klu" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" ".endc" ".end"
    return [join $lines \n]
}

# one ngspice in pipe mode; every command's output goes to the log
proc loop::session_open {deckText name} {
    set dir [loop::env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f $deckText; close $f
    set log [open [file join $dir $name.log] w]
    set chan [open "|sh -c {cd '$dir' && exec ngspice -p '$deck' 2>&1}" r+]
    fconfigure $chan -buffering line
    return [dict create chan $chan log $log name $name time 0.0 started false]
}

# Sends one command and returns its output lines. A stop on a breakpoint prints
# "simulation interrupted", which is only an error without the stop's own message.
proc loop::session_do {session command} {
    set chan [dict get $session chan]
    set log [dict get $session log]
    set marker "@@done@@"
    puts $chan $command
    puts $chan "echo $marker"
    flush $chan
    set out {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "loop: ngspice ended during '$command', see [dict get $session name].log"
        }
        puts $log $line
        if {[string match "*$marker" [string trim $line]] && ![string match "*echo*" $line]} {
            break
        }
        lappend out $line
    }
    flush $log
    set text [join $out \n]
    set stopped [regexp {condition met} $text]

    # A refused alter (too long a list, say) prints "alter: ..." and keeps the old source.
    foreach line $out {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {Timestep too small|singular matrix|^\s*alter:} $line]
            || ([regexp {simulation interrupted} $line] && !$stopped)} {
            error "loop: ngspice reported '$line' during '$command', see [dict get $session name].log"
        }
    }
    return $out
}

proc loop::session_value {session expression} {
    set out [loop::session_do $session "print $expression"]
    foreach line $out {
        if {[regexp {=\s*(\S+)\s*$} $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "loop: no value for $expression in '[join $out { }]'"
}

# runs the transient on to time t; saves and tran start the run (the sweep's by default)
proc loop::session_advance {sessionVar t {saves {}} {tran {}}} {
    upvar 1 $sessionVar session
    variable sweep
    if {$saves eq ""} {
        set saves "v(tp) v(tn) v(vmid) v(vbv) v(vref) v(vcm) v(xaac.vint) v(vtail)"
    }
    if {$tran eq ""} {
        set tran "[dict get $sweep step] [dict get $sweep stop] 0 [dict get $sweep step]"
    }
    loop::session_do $session "delete all"
    loop::session_do $session "stop when time > $t"
    if {[dict get $session started]} {
        loop::session_do $session "resume"
    } else {
        loop::session_do $session "save $saves"
        loop::session_do $session "tran $tran"
        dict set session started true
    }
    set now [loop::session_value $session "time\[length(time)-1\]"]
    if {$now < $t} {
        error "loop: the sweep stopped at $now s, before $t s"
    }
    dict set session time $now
}

# whole-loop deck for a session: the session runs it, so no run or quit, and KLU, which
# takes about a third off the whole loop's run time against ngspice's default solver
proc loop::session_deck {opts state} {
    set deck [loop::deck $opts $state]
    regsub -all -line {^(run|quit)$} $deck {} deck
    regsub -line {^\.options method=trap$} $deck {.options method=trap klu} deck
    return $deck
}

# Runs to opts' probe, reads the restart latency from the first fb edge and moves the ref
# edges from shift_at on, up to tstop, so that fb comes late by the given time. With hold_at in
# opts the edges from there to shift_at move by the latency alone, so the loop waits in lock
# for the step, fb late by static there and by static + late from shift_at on. Points up to
# the stop stay as they were, so ngspice's chain of source breakpoints carries on across the
# change, and the moved edges must all lie ahead of the stop. Returns {latency now}.
proc loop::restart_shift {session opts late file {static 0.0}} {
    set vdd [loop::env SIGNOFF_VDD]
    set probe [dict get $opts probe]
    loop::session_do $session "stop when time > $probe"
    loop::session_do $session "run"
    set now [loop::session_value $session "time\[length(time)-1\]"]
    if {$now < $probe} {
        error "loop: the run stopped at $now s, before $probe s"
    }
    loop::session_do $session "wrdata $file v(ref_clk) v(xpll.fb)"
    set data [measure::read_columns $file {time v(ref_clk) v(xpll.fb)}]
    set times [dict get $data time]
    set refEdges [measure::crossings $times [dict get $data v(ref_clk)] [expr {$vdd / 2.0}] rise]
    set fbEdges [measure::crossings $times [dict get $data v(xpll.fb)] [expr {$vdd / 2.0}] rise]
    set latency [measure::first_edge_error $refEdges $fbEdges [dict get $opts t_run]]

    set shift [expr {$latency - $static - $late}]
    set holdAt [expr {[dict exists $opts hold_at] ? [dict get $opts hold_at] : ""}]
    set unshifted [loop::ref_pwl $vdd [dict get $opts tstop] [dict get $opts shift_at] 0]
    set shifted [loop::ref_pwl $vdd [dict get $opts tstop] [dict get $opts shift_at] $shift $holdAt \
        [expr {$latency - $static}]]
    foreach {t0 v0} $unshifted {t v} $shifted {
        if {$t != $t0} {
            if {$t <= $now} {
                error "loop: latency [format %.0f [expr {$latency * 1e12}]] ps moves a ref edge behind the stop at $now s"
            }
            break
        }
    }
    set inverted {}
    foreach {t v} $shifted {
        lappend inverted $t [expr {$vdd - $v}]
    }
    if {[llength $inverted] > 990} {
        error "loop: [llength $inverted] numbers for the moved reference, more than ngspice's alter takes; shorten the run"
    }
    loop::session_do $session "alter @vrefsrc\[pwl\] = \[ [join $inverted { }] \]"
    return [list $latency $now]
}

# The solver's counts (time points, iterations, load and solve times) go to the session's
# log before it quits. A session whose ngspice has ended gives none, hence the catch.
proc loop::session_close {session} {
    catch {loop::session_do $session "rusage all"}
    catch {puts [dict get $session chan] "quit"; flush [dict get $session chan]}
    catch {close [dict get $session chan]}
    close [dict get $session log]
}

proc loop::set_code {session code} {
    set vdd [loop::env SIGNOFF_VDD]
    foreach bit [loop::bits $code] i {0 1 2 3 4} {
        loop::session_do $session "alter vb$i dc = [expr {$bit ? 0 : $vdd}]"
    }
}

# waveform so far, for the frequency and AAC figures
proc loop::session_data {session} {
    set file [file join [loop::env SIGNOFF_DIR] [dict get $session name].txt]
    loop::session_do $session "let vd = v(tp) - v(tn)"
    loop::session_do $session "let vint = v(xaac.vint)"
    loop::session_do $session "let vtail = v(vtail)"
    loop::session_do $session "wrdata $file vd vint vtail"
    return [measure::read_columns $file {time vd vint vtail}]
}

# f at vmid, at vmid - slope_step and at vmid again once the bank and the AAC have followed
# the code; the two vmid windows are averaged, so the tail of the bank's settling cancels.
# Returns the vctrl for 4.0 GHz and the local slope.
proc loop::band_point {sessionVar code vmid} {
    upvar 1 $sessionVar session
    variable sweep
    set window [dict get $sweep window]
    set vlow [expr {$vmid - [dict get $sweep slope_step]}]

    loop::set_code $session $code
    loop::session_do $session "alter vctl dc = $vmid"
    set ends {}
    loop::session_advance session [expr {[dict get $session time] + [dict get $sweep code_settle]}]
    lappend ends [dict get $session time]
    loop::session_do $session "alter vctl dc = $vlow"
    loop::session_advance session [expr {[dict get $session time] + [dict get $sweep vctrl_settle]}]
    lappend ends [dict get $session time]
    loop::session_do $session "alter vctl dc = $vmid"
    loop::session_advance session [expr {[dict get $session time] + [dict get $sweep vctrl_settle]}]
    lappend ends [dict get $session time]

    set data [loop::session_data $session]
    set freqs {}
    foreach end $ends {
        lappend freqs [measure::frequency [dict get $data time] [dict get $data vd] [expr {$end - $window}] $end]
    }
    lassign $freqs fBefore fLow fAfter
    set fMid [expr {($fBefore + $fAfter) / 2.0}]
    lassign [measure::target_vctrl $vmid $fMid $vlow $fLow $band::target_hz] vctrl slope
    return [dict create code $code f_mid $fMid f_low $fLow vctrl $vctrl slope $slope]
}

# Band that locks nearest one end of the window (edge low or high) with room for the agree
# step. The first guess comes from f(code) at vmid and the middle band's slope; measure, a
# command prefix run in the caller's frame with a code and a vctrl guess, returns that band's
# lock point and local slope. Higher codes carry more capacitance and lock higher, so the
# search walks outwards while bands lock inside the limits and back in once one does not.
proc loop::edge_band {edge freqs vmid slope measure} {
    variable edge_limits
    set limits $edge_limits
    set lowest [expr {[dict get $limits vlow] + [dict get $limits below]}]
    set highest [expr {[dict get $limits vhigh] - [dict get $limits above]}]
    switch -- $edge {
        low {set outward -1}
        high {set outward 1}
        default {error "loop: unknown window end \"$edge\"; use low or high"}
    }
    if {[llength $freqs] != 32} {
        error "loop: 32 frequencies are needed, got [llength $freqs]"
    }
    if {$slope <= 0} {
        error "loop: the middle band's slope [format %.3g $slope] Hz/V is not positive"
    }
    set target $band::target_hz

    # first guess: the band estimated inside and nearest the end, else nearest the limit
    set end [expr {$edge eq "low" ? $lowest : $highest}]
    set code {}
    set best {}
    for {set c 0} {$c < 32} {incr c} {
        set guess [expr {$vmid + ($target - [lindex $freqs $c]) / $slope}]
        set inside [expr {$guess >= $lowest && $guess <= $highest}]
        set rank [list [expr {!$inside}] [expr {abs($guess - $end)}]]
        if {$best eq "" || [lindex $rank 0] < [lindex $best 0]
            || ([lindex $rank 0] == [lindex $best 0] && [lindex $rank 1] < [lindex $best 1])} {
            set best $rank
            set code $c
            set centre $guess
        }
    }

    # walk band by band
    set measured [dict create]
    set chosen {}
    set done 0
    for {set try 0} {$try < [dict get $limits tries]} {incr try} {
        set centre [expr {min(max($centre, [dict get $limits vlow] - 0.1), [dict get $limits vhigh] + 0.1)}]
        set point [uplevel 1 [list {*}$measure $code $centre]]
        set vctrl [dict get $point vctrl]
        dict set measured $code $vctrl
        if {$vctrl < $lowest} {
            set next [expr {$code + 1}]
        } elseif {$vctrl > $highest} {
            set next [expr {$code - 1}]
        } else {
            if {$chosen eq "" || $outward * ($vctrl - [dict get $chosen vctrl]) > 0} {
                set chosen $point
            }
            set next [expr {$code + $outward}]
        }
        if {$next < 0 || $next > 31 || [dict exists $measured $next]} {
            set done 1
            break
        }
        set centre [expr {$vctrl + ([lindex $freqs $code] - [lindex $freqs $next]) / [dict get $point slope]}]
        set code $next
    }

    set record [join [lmap {c v} $measured {format "%d at %.3f V" $c $v}] ", "]
    if {!$done} {
        error "loop: no $edge-end band found in [dict get $limits tries] bands ($record)"
    }
    if {$chosen eq ""} {
        error [format "loop: no band locks inside %.2f-%.2f V for the %s end (%s)" $lowest $highest $edge $record]
    }
    return $chosen
}

# band_point about a guessed lock point, for loop::edge_band
proc loop::edge_measure {sessionVar code centre} {
    upvar 1 $sessionVar session
    variable sweep
    set point [loop::band_point session $code [expr {$centre + [dict get $sweep slope_step] / 2}]]
    puts stderr [format "loop: band %d makes 4.0 GHz at %.3f V, %.1f MHz/V" \
        $code [dict get $point vctrl] [expr {[dict get $point slope] / 1e6}]]
    return $point
}

# Band code, vctrl for 4.0 GHz and the settled AAC state at this corner, from one
# transient of the oscillator with its load: f(code) at vmid over the 32 codes, the
# logic's binary search, the local slope of the chosen band, the logic's window step
# and the slope of the stepped band, then the AAC settled at the final point. With edge low
# or high the agree bench's edge band replaces the logic's choice before the AAC settles.
proc loop::sweep {{edge middle}} {
    variable sweep
    set started [clock milliseconds]
    set session [loop::session_open [loop::sweep_deck] sweep]
    try {
        # vmid from the bias block before the oscillator starts
        loop::session_advance session [expr {[dict get $sweep enable] / 2}]
        set vmid [loop::session_value $session "v(vmid)\[length(time)-1\]"]
        set bias {}
        foreach node {vbv vref vcm vmid} {
            dict set bias $node [loop::session_value $session "v($node)\[length(time)-1\]"]
        }
        loop::session_do $session "alter vctl dc = $vmid"

        # AAC settles at code 0, then the codes step with its state carried
        loop::session_advance session [expr {[dict get $sweep enable] + [dict get $sweep settle]}]
        set windows {}
        for {set code 0} {$code < 32} {incr code} {
            if {$code > 0} {
                loop::set_code $session $code
            }
            set bit 0
            while {$code > 0 && !(($code >> $bit) & 1)} {
                incr bit
            }
            set dwell [lindex [dict get $sweep dwell] $bit]
            loop::session_advance session [expr {[dict get $session time] + $dwell}]
            lappend windows [dict get $session time]
        }
        set data [loop::session_data $session]
        set freqs {}
        foreach end $windows {
            lappend freqs [measure::frequency [dict get $data time] [dict get $data vd] \
                [expr {$end - [dict get $sweep window]}] $end]
        }

        # the logic's search, then its window check on the chosen band
        lassign [band::search $freqs] searched fail
        if {$fail} {
            error "loop: band search fails, no band reaches 4.0 GHz at vmid (f(code) = $freqs)"
        }
        set first [loop::band_point session $searched $vmid]
        lassign [band::window_step $searched [dict get $first vctrl]] code fail
        if {$fail} {
            error "loop: band $searched needs vctrl [dict get $first vctrl] V for 4.0 GHz and no band is left to step to"
        }
        set chosen $first
        if {$code != $searched} {
            set chosen [loop::band_point session $code $vmid]
        }
        set middle $code
        if {$edge ne "middle"} {
            set chosen [loop::edge_band $edge $freqs $vmid [dict get $chosen slope] {loop::edge_measure session}]
            set code [dict get $chosen code]

            # the search may end on a neighbour, so the chosen code goes back in
            loop::set_code $session $code
        }

        # AAC settled where the loop will lock
        set vctrl [dict get $chosen vctrl]
        loop::session_do $session "alter vctl dc = $vctrl"
        loop::session_advance session [expr {[dict get $session time] + [dict get $sweep final_settle]}]
        set end [dict get $session time]
        set data [loop::session_data $session]
        set times [dict get $data time]
        set fCheck [measure::frequency $times [dict get $data vd] [expr {$end - [dict get $sweep window]}] $end]
        set swing {}
        foreach t $times v [dict get $data vd] {
            if {$t >= $end - [dict get $sweep window]} {
                lappend swing $v
            }
        }
        set vpk [measure::worst_abs $swing]
        set vint [measure::value_at $times [dict get $data vint] $end]
        set vtail [measure::value_at $times [dict get $data vtail] $end]
    } finally {
        loop::session_close $session
    }

    # f(code) at vmid for the record
    set f [open [file join [loop::env SIGNOFF_DIR] sweep_codes.txt] w]
    puts $f "code f_ghz"
    set c 0
    foreach freq $freqs {
        puts $f [format "%d %.5f" $c [expr {$freq / 1e9}]]
        incr c
    }
    close $f

    return [dict create code $code searched $searched middle $middle edge $edge vctrl $vctrl vint $vint vtail $vtail \
        vmid $vmid vwin_hi vwin_lo bias $bias slope [dict get $chosen slope] f_check $fCheck vpk $vpk freqs $freqs \
        wall [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# sweep figures, printed by both loop benches
proc loop::print_sweep {state} {
    foreach node {vbv vref vcm vmid} {
        puts [format "%s_v = %.4f" $node [dict get $state bias $node]]
    }
    puts "search_code = [dict get $state searched]"
    puts "band_code = [dict get $state code]"
    puts [format "vctrl_start_v = %.4f" [dict get $state vctrl]]
    puts [format "kvco_mhz_v = %.1f" [expr {[dict get $state slope] / 1e6}]]
    puts [format "f_start_ghz = %.5f" [expr {[dict get $state f_check] / 1e9}]]
    puts [format "vpk_start_v = %.4f" [dict get $state vpk]]
    puts [format "vint_start_v = %.4f" [dict get $state vint]]
    puts [format "sweep_wall_s = %.0f" [dict get $state wall]]
}
