#!/usr/bin/env tclsh
# logic: the logic around a behavioural loop through d_cosim, and the Icarus reset test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts band.tcl]
source [file join $root scripts spice.tcl]

namespace eval logic {
    variable sources {
        rtl/pll_pkg.sv rtl/synchroniser.sv rtl/reset_sync.sv rtl/fcount.sv rtl/band_search.sv
        rtl/lockdet.sv rtl/seq.sv rtl/regs.sv rtl/pll_logic.sv
    }

    # Behavioural oscillator, linear in band and vctrl: band 0 at vmid, the band step and Kvco
    # near 4 GHz at tt. The calibration case lowers every band by 300 MHz.
    variable f_top 4.27e9
    variable f_step 20e6
    variable kvco 130e6
    variable fail_shift -300e6

    # loop values of the first cut
    variable icp 200e-6
    variable t_reset 150e-12
    variable lockwin_delay 350e-12

    # events, in us
    variable t_early 32.0
    variable t_late 40.0
    variable t_slip 48.0
    variable t_stop 56.004
    variable stop_length 1.008
    variable t_force 66.008
    variable t_end 74.0
    variable t_fail_end 24.0

    variable failures 0
}

proc logic::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "logic: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# band frequencies at vmid, Hz
proc logic::table {shift} {
    variable f_top
    variable f_step
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [expr {$f_top - $code * $f_step + $shift}]
    }
    return $freqs
}

# the band the logic must end on by the Tcl rule, as {code fail}
proc logic::expected {shift} {
    variable kvco
    set freqs [logic::table $shift]
    lassign [band::search $freqs] code fail
    if {$fail} {
        return [list $code 1]
    }
    set vlock [expr {0.85 + (4.0e9 - [lindex $freqs $code]) / $kvco}]
    return [band::window_step $code $vlock]
}

# PWL text of a level from a list of changes {t v}, each taking value v from t in us on
proc logic::pwl {changes} {
    set level 0
    if {[llength $changes] && [lindex $changes 0 0] == 0} {
        set level [lindex $changes 0 1]
        set changes [lrange $changes 1 end]
    }
    set points [list 0 $level]
    foreach change $changes {
        lassign $change t v
        set ts [expr {$t * 1e-6}]
        lappend points [format %.12g $ts] $level [format %.12g [expr {$ts + 100e-12}]] $v
        set level $v
    }
    return "pwl([join $points { }])"
}

# one PWL a bit, MSB first, for a bus written as a list of {t value}
proc logic::bus_pwl {width writes} {
    set lines {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach w $writes {
            lassign $w t value
            lappend changes [list $t [expr {($value >> $bit) & 1}]]
        }
        lappend lines [logic::pwl $changes]
    }
    return $lines
}

proc logic::deck {title shift tEnd events image} {
    variable icp
    variable t_reset
    variable lockwin_delay
    variable kvco

    set table {}
    set code 0
    foreach f [logic::table $shift] {
        lappend table $code [format %.6g [expr {$f / 1e6}]]
        incr code
    }

    set lines [list "* $title" ""]

    lappend lines "* digital models, each delay set because XSPICE's default is 1 ns" \
        ".model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)" \
        ".model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)" \
        ".model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model and2 d_and(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model or2 d_or(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model dff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)" \
        ".model tff d_tff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)" \
        ".model reset_delay d_and(rise_delay=$t_reset fall_delay=1e-12)" \
        ".model window_delay d_buffer(rise_delay=$lockwin_delay fall_delay=$lockwin_delay)" \
        ".model refosc d_osc(cntl_array=\[100 150\] freq_array=\[100e6 150e6\] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)" \
        ".model vcoosc d_osc(cntl_array=\[50 200\] freq_array=\[50e6 200e6\] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)" \
        ".model cosim d_cosim simulation=\"ivlng\" sim_args=\[\"[spice::cosim_image $image]\"\]" ""

    lappend lines "* levels" "vlow lowa 0 0" "alow \[lowa\] \[d_lo\] adc" "ahigh d_lo d_hi inv" ""

    # stimuli
    set stim [dict get $events stimuli]
    lappend lines "* reference, 125 MHz, gated off while stopped" \
        "vfref fref 0 125" "arefosc fref refraw refosc" \
        "vrefen refena 0 [logic::pwl [dict get $stim refen]]" "arefen \[refena\] \[refen\] adc" \
        "arefg \[refraw refen\] ref and2" \
        "actl d_hi ref d_lo d_lo clk_ctl clk_ctlb tff" ""

    lappend lines "* control inputs and register writes" \
        "vrst rsta 0 [logic::pwl [dict get $stim rst_n]]" \
        "ven ena 0 [logic::pwl [dict get $stim pll_en]]" \
        "vwe wea 0 [logic::pwl [dict get $stim reg_we]]"
    set addrLines [logic::bus_pwl 4 [dict get $stim reg_addr]]
    set dataLines [logic::bus_pwl 8 [dict get $stim reg_wdata]]
    set names {}
    for {set i 3} {$i >= 0} {incr i -1} {
        lappend lines "vaddr$i addr${i}a 0 [lindex $addrLines [expr {3 - $i}]]"
        lappend names addr$i
    }
    for {set i 7} {$i >= 0} {incr i -1} {
        lappend lines "vdata$i data${i}a 0 [lindex $dataLines [expr {7 - $i}]]"
        lappend names data$i
    }
    set analogIn [list rsta ena wea {*}[lmap n $names {string cat $n a}]]
    set digitalIn [list rst_n pll_en reg_we {*}$names]
    lappend lines "actlin \[[join $analogIn { }]\] \[[join $digitalIn { }]\] adc" ""

    # oscillator: fb directly from a phase-continuous oscillator at f(band, vctrl)/32
    lappend lines "* oscillator and dividers, with kick adding fb frequency in MHz for phase steps" \
        "adacband \[b4 b3 b2 b1 b0\] \[ba4 ba3 ba2 ba1 ba0\] dac" \
        "bcode code 0 v = 16*v(ba4) + 8*v(ba3) + 4*v(ba2) + 2*v(ba1) + v(ba0)" \
        "vkick kick 0 [dict get $events kick]" \
        "bfctl fctl 0 v = (pwl(v(code), [join $table {, }]) + [expr {$kvco / 1e6}]*(v(vctrl) - 0.85))/32 + v(kick)" \
        "avco fctl fbraw vcoosc" \
        "arestart run ref d_lo d_lo div_run div_runb dff" \
        "afbg \[fbraw div_run\] fb and2" \
        "afb2 d_hi fb d_lo div_runb fb2 fb2b tff" ""

    lappend lines "* phase detector, reset delay t_r, held in reset while the pump is off" \
        "aup d_hi ref d_lo pfdrst up upb dff" \
        "adn d_hi fb d_lo pfdrst dn dnb dff" \
        "aboth \[up dn\] both reset_delay" \
        "apumpoff pump_en pump_off inv" \
        "apfdrst \[both pump_off\] pfdrst or2" ""

    lappend lines "* pump, filter and preset" \
        "adacpump \[up dn preset\] \[upa dna preseta\] dac" \
        "bcp 0 vcp i = $icp*(v(upa) - v(dna))" \
        "r1 vcp n1 15.6k" "c1 n1 0 60p" "c2 vcp 0 0.05p" "r3 vcp vctrl 1k" \
        "* C3 and the varactors" "c3 vctrl 0 0.6p" \
        "bpreset 0 vctrl i = v(preseta)*(0.85 - v(vctrl))/500" ""

    lappend lines "* lock window: UP and DN sampled t_r + 100 ps after both edges, held two cycles" \
        "arefd ref refd window_delay" "afbd fb fbd window_delay" \
        "asru up refd d_lo d_lo sru srub dff" "asrd dn refd d_lo d_lo srd srdb dff" \
        "asfu up fbd d_lo d_lo sfu sfub dff" "asfd dn fbd d_lo d_lo sfd sfdb dff" \
        "aor1 \[sru srd\] sr or2" "aor2 \[sfu sfd\] sf or2" "aor3 \[sr sf\] flag or2" \
        "ahold flag refd d_lo d_lo flagd flagdb dff" "alate \[flag flagd\] late or2" ""

    lappend lines "* vctrl window, clocked while the logic enables it" \
        "bhigh higha 0 v = v(vctrl) - 0.975 + 0.5" "blow lowa2 0 v = 0.725 - v(vctrl) + 0.5" \
        "awin \[higha lowa2\] \[high_raw low_raw\] adc" \
        "aclkg \[clk_ctl window_en\] clkg and2" \
        "awh high_raw clkg d_lo d_lo window_high whb dff" \
        "awl low_raw clkg d_lo d_lo window_low wlb dff" ""

    lappend lines "* the logic" \
        "acosim \[clk_ctl fb2 rst_n pll_en d_lo late window_high window_low reg_we addr3 addr2 addr1 addr0 data7 data6 data5 data4 data3 data2 data1 data0\]" \
        "+ \[run pump_en preset hold window_en b4 b3 b2 b1 b0 trim1 trim0 lock cal_fail rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0\] cosim" \
        "adacout \[lock cal_fail pump_en\] \[locka calfaila pumpa\] dac" ""

    lappend lines ".ic v(vcp)=0.85 v(n1)=0.85 v(vctrl)=0.85" \
        ".options method=trap" \
        ".tran 1n ${tEnd}u 0 0.5n" \
        ".control" "set num_threads=1" "run"
    foreach m [dict get $events measures] {
        lappend lines "meas tran $m"
        set name [lindex $m 0]
        lappend lines "echo \"m_$name = \$&$name\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# measures echoed as "m_NAME = VALUE", and any error line in the log voids the run
proc logic::measures {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]
            || [regexp {simulation interrupted|Timestep too small|singular matrix} $line]
            || [regexp {Unable to open input file|mismatched XSPICE/co-simulator} $line]} {
            error "logic: ngspice reported '$line'"
        }
        if {[regexp {^m_(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# batch run under a 300 s timeout; returns the m_ measures
proc logic::simulate {deckText name} {
    set run [spice::simulate $deckText $name 300]
    if {[catch {logic::measures [dict get $run log]} values]} {
        error "$values in [file join [logic::env SIGNOFF_DIR] $name.log]"
    }
    puts [format "wall_%s_s = %.1f" $name [dict get $run wall]]
    return $values
}

# a check passes when its measure exists and the condition holds
proc logic::check {values what key condition} {
    variable failures
    if {![dict exists $values $key]} {
        puts "check $what: FAILED (no value for $key)"
        incr failures
        return 0
    }
    set x [dict get $values $key]
    if {[expr $condition]} {
        puts "check $what: ok ($key = $x)"
        return 1
    }
    puts "check $what: FAILED ($key = $x)"
    incr failures
    return 0
}

proc logic::main {} {
    variable sources
    variable failures
    variable t_early
    variable t_late
    variable t_slip
    variable t_stop
    variable stop_length
    variable t_force
    variable t_end
    variable t_fail_end
    variable fail_shift
    global root

    set dir [logic::env SIGNOFF_DIR]
    set files [lmap f $sources {file join $root $f}]

    # reset test
    set resetImage [file join $dir logic_reset.vvp]
    exec iverilog -g2012 -o $resetImage {*}$files [file join $root bench logic_reset.sv] 2>@1
    set output [exec vvp -n $resetImage 2>@1]
    if {![regexp {reset_x = (\d+)} $output -> resetX]} {
        error "logic: the reset test printed no count"
    }
    puts "reset_x = $resetX"

    # the logic for d_cosim
    set image [file join $dir logic_cosim]
    exec iverilog -g2012 -o $image {*}$files [file join $root bench logic_cosim.sv] 2>@1

    lassign [logic::expected 0] band stepFail
    if {$stepFail} {
        error "logic: the nominal table gives no band"
    }
    set forced [expr {$band > 0 ? $band - 1 : $band + 1}]
    puts "expected_band = $band"
    puts "forced_band = $forced"

    # phase steps: fb 1 ns early, 1 ns late, then two whole fb cycles
    set kick [logic::pwl [list [list $t_early 12.5] [list [expr {$t_early + 0.01}] 0] \
        [list $t_late -12.5] [list [expr {$t_late + 0.01}] 0] \
        [list $t_slip 50] [list [expr {$t_slip + 0.04}] 0]]]
    set tResume [expr {$t_stop + $stop_length}]

    # Register writes hold for one clk_ctl cycle from mid-cycle: the band, then override and
    # recalibrate.
    set t1 $t_force
    set t2 [expr {$t_force + 0.016}]
    set t3 [expr {$t_force + 0.032}]
    set stimuli [dict create \
        refen [list {0 1} [list $t_stop 0] [list $tResume 1]] \
        rst_n {{0 1} {0.005 0} {0.05 1}} \
        pll_en {{0.1 1}} \
        reg_we [list [list $t1 1] [list $t3 0]] \
        reg_addr [list [list $t1 1] [list $t2 0]] \
        reg_wdata [list [list $t1 $forced] [list $t2 3] [list $t3 0]]]

    set m {}
    lappend m "lock_search max v(locka) from=0.1u to=18u"
    lappend m "t_lock when v(locka)=0.75 rise=1 from=0.1u"
    lappend m "lock_cold find v(locka) at=[expr {$t_early - 0.5}]u"
    lappend m "band_cold find v(code) at=[expr {$t_early - 0.5}]u"
    foreach {name t} [list early $t_early late $t_late slip $t_slip] {
        lappend m "drop_$name min v(locka) from=${t}u to=[expr {$t + 1.0}]u"
        lappend m "relock_$name find v(locka) at=[expr {$t + 7.5}]u"
    }
    lappend m "lock_stopped max v(locka) from=[expr {$t_stop + 0.3}]u to=${tResume}u"
    lappend m "pump_stopped max v(pumpa) from=[expr {$t_stop + 0.3}]u to=${tResume}u"
    lappend m "vctrl_stop find v(vctrl) at=[expr {$t_stop + 0.3}]u"
    lappend m "vctrl_resume find v(vctrl) at=${tResume}u"
    lappend m "relock_stop find v(locka) at=[expr {$t_force - 0.5}]u"
    lappend m "band_forced find v(code) at=${t_end}u"
    lappend m "lock_forced find v(locka) at=${t_end}u"
    lappend m "calfail_max max v(calfaila) from=0.1u to=${t_end}u"

    set events [dict create stimuli $stimuli kick $kick measures $m]
    set deck [logic::deck "logic: loop model with the logic, tt" 0 $t_end $events $image]
    set values [logic::simulate $deck logic_cases]

    logic::check $values "no lock during the search" lock_search {$x < 0.5}
    logic::check $values "cold lock" lock_cold {$x > 0.5}
    if {[dict exists $values t_lock]} {
        puts [format "cold_lock_us = %.2f" [expr {[dict get $values t_lock] * 1e6}]]
    }
    logic::check $values "band $band from the search and window check" band_cold \
        "abs(\$x - $band) < 0.25"
    logic::check $values "fb 1 ns early drops lock" drop_early {$x < 0.5}
    logic::check $values "relock after fb early" relock_early {$x > 0.5}
    logic::check $values "fb 1 ns late drops lock" drop_late {$x < 0.5}
    logic::check $values "relock after fb late" relock_late {$x > 0.5}
    logic::check $values "two-cycle slip drops lock" drop_slip {$x < 0.5}
    logic::check $values "relock after the slip" relock_slip {$x > 0.5}
    logic::check $values "lock low with the reference stopped" lock_stopped {$x < 0.5}
    logic::check $values "pump off with the reference stopped" pump_stopped {$x < 0.5}
    if {[dict exists $values vctrl_stop] && [dict exists $values vctrl_resume]} {
        set drift [expr {[dict get $values vctrl_resume] - [dict get $values vctrl_stop]}]
        dict set values vctrl_drift_mv [expr {1e3 * abs($drift)}]
    }
    logic::check $values "vctrl held while stopped" vctrl_drift_mv {$x < 20}
    logic::check $values "relock after the reference returns" relock_stop {$x > 0.5}
    logic::check $values "band $forced forced by register" band_forced "abs(\$x - $forced) < 0.25"
    logic::check $values "lock in the forced band" lock_forced {$x > 0.5}
    logic::check $values "no cal_fail" calfail_max {$x < 0.5}

    # calibration that can't succeed: every band below the target
    lassign [logic::expected $fail_shift] failBand failExpected
    if {!$failExpected} {
        error "logic: the shifted table still reaches the target"
    }
    set stimuli [dict create refen {{0 1}} rst_n {{0 1} {0.005 0} {0.05 1}} pll_en {{0.1 1}} \
        reg_we {} reg_addr {} reg_wdata {}]
    set m [list "calfail_end find v(calfaila) at=${t_fail_end}u" \
        "lock_fail max v(locka) from=0.1u to=${t_fail_end}u" \
        "pump_fail find v(pumpa) at=${t_fail_end}u"]
    set events [dict create stimuli $stimuli kick "0" measures $m]
    set deck [logic::deck "logic: no band reaches the target, tt" $fail_shift $t_fail_end $events $image]
    set values [logic::simulate $deck logic_calfail]
    set flagged [expr {[logic::check $values "cal_fail set" calfail_end {$x > 0.5}]
        & [logic::check $values "lock never high" lock_fail {$x < 0.5}]
        & [logic::check $values "pump off in FAIL" pump_fail {$x < 0.5}]}]
    puts "calfail_flagged = $flagged"
    puts "failures = $failures"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
