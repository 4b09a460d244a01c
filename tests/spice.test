# tests of the batch run and the d_cosim image name in scripts/spice.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]

set runDir [makeDirectory spice_run]
set env(SIGNOFF_DIR) $runDir

proc touch {path} {
    close [open $path w]
    return $path
}

test cosim-1 {an image in the run folder goes by its own name} -body {
    spice::cosim_image [touch [file join $runDir logic_cosim]]
} -result logic_cosim

test cosim-2 {an image name with a capital is refused, as ngspice would lowercase it} -body {
    spice::cosim_image [touch [file join $runDir Logic_cosim]]
} -returnCodes error -match glob -result {*has capitals*}

test cosim-3 {an image outside the run folder is refused} -setup {
    set other [makeDirectory spice_other]
} -body {
    spice::cosim_image [touch [file join $other logic_cosim]]
} -returnCodes error -match glob -result {*not in the run folder*}

test cosim-4 {a missing image is refused} -body {
    spice::cosim_image [file join $runDir no_such_image]
} -returnCodes error -match glob -result {*does not exist*}

# a real ngspice run whose d_cosim image cannot be opened: vvp says so and carries on with
# no ports, which the run must not take as a pass; here the run hangs as well, so a 5 s
# timeout ends it, and either way the run fails
test simulate-1 {a d_cosim image that vvp cannot open voids the run} -body {
    set deck [join [list "* cosim with no image" \
        ".model cosim d_cosim simulation=\"ivlng\" sim_args=\[\"no_such_image\"\]" \
        "vin a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)" \
        "aadc \[a\] \[da\] adc" ".model adc adc_bridge(in_low=0.5 in_high=0.5)" \
        "acosim \[da\] \[q\] cosim" \
        "r1 a 0 1k" ".tran 0.1n 20n" ".control" "run" "quit" ".endc" ".end"] \n]
    spice::simulate $deck no_image 5
} -returnCodes error -match glob -result {spice: ngspice *}

# bias core nodeset: known values at 27 C and 125 C, the Vbe side falling with temperature,
# and no run temperature refused
proc nodeset_value {line node} {
    regexp "v\\($node\\)=(\\S+)" $line -> value
    return $value
}

test bias_nodeset-1 {x and xp at 27 C are the fitted tt values} -setup {
    set env(SIGNOFF_TEMP) 27
} -body {
    set line [spice::bias_nodeset xbias]
    list [lindex $line 0] [nodeset_value $line xbias.x] [nodeset_value $line xbias.xp]
} -result {.nodeset 0.735 0.852}

test bias_nodeset-2 {x follows Vbe down with temperature, on the instance path given} -body {
    set env(SIGNOFF_TEMP) 125
    set hot [nodeset_value [spice::bias_nodeset xpll.xbias] xpll.xbias.x]
    set env(SIGNOFF_TEMP) -40
    set cold [nodeset_value [spice::bias_nodeset xpll.xbias] xpll.xbias.x]
    list $hot $cold
} -result {0.572 0.846}

test bias_nodeset-3 {no run temperature is refused} -setup {
    unset -nocomplain env(SIGNOFF_TEMP)
} -body {
    spice::bias_nodeset xbias
} -returnCodes error -match glob -result {*SIGNOFF_TEMP is not set*}

cleanupTests
