# spice: kit cells and batch ngspice runs for the Tcl benches

package require Tcl 8.6

namespace eval spice {}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spice: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# kit cells of the bench drivers, from the kit's netlist; the leaves bring their own
proc spice::kit_cells {names} {
    set path [file join [spice::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach name $names {
        set start [string first "\n.subckt $name " $text]
        if {$start < 0} {
            error "spice: $name is not in $path"
        }
        set end [string first "\n.ends" $text $start]
        lappend out [string range $text [expr {$start + 1}] [expr {$end + 5}]]
    }
    return [join $out \n]
}

# The name by which a d_cosim model gives ngspice an Icarus image built in the run folder.
# ngspice lowercases a model line, quoted strings too, so an image path with a capital in it
# names a file that does not exist, and vvp leaves the logic dead with no error line. ngspice
# runs in the run folder, so the image goes by its own lower-case name.
proc spice::cosim_image {path} {
    set dir [file normalize [spice::env SIGNOFF_DIR]]
    if {[file normalize [file dirname $path]] ne $dir} {
        error "spice: the d_cosim image $path is not in the run folder $dir"
    }
    set name [file tail $path]
    if {$name ne [string tolower $name]} {
        error "spice: the d_cosim image name $name has capitals, which ngspice lowercases"
    }
    if {![file isfile $path]} {
        error "spice: the d_cosim image $path does not exist"
    }
    return $name
}

# Batch ngspice in the run folder, one thread, under timeout when seconds are given.
# Any error line voids the run. Returns a dict of the log text and the wall time in s.
proc spice::simulate {deckText name {seconds ""}} {
    set dir [spice::env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f $deckText
    close $f
    set log [file join $dir $name.log]
    set command "exec ngspice -b '$deck'"
    if {$seconds ne ""} {
        set command "exec timeout $seconds ngspice -b '$deck'"
    }
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd '$dir' && $command" > $log 2>@1} message]} {
        error "spice: ngspice failed on $deck ($message), see $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]
            || [regexp {simulation interrupted|Timestep too small|singular matrix} $line]
            || [regexp {Unable to open input file|mismatched XSPICE/co-simulator} $line]} {
            error "spice: ngspice reported '$line' in $log"
        }
    }
    return [dict create log $text wall [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# .nodeset of a bias block's core near its operating point at the run's temperature. Newton
# from all nodes at zero reaches the core only by gmin stepping in the loop decks, and in lock
# at ss it met a singular matrix at a pnp emitter on the way. The Vbe-side nodes are fitted to
# the bias block alone at tt 27 C, ss 125 C and ff -40 C (x at 0.735, 0.567 and 0.841 V).
proc spice::bias_nodeset {instance} {
    set dt [expr {[spice::env SIGNOFF_TEMP] - 27.0}]
    set x [expr {0.735 - 1.66e-3 * $dt}]
    set values [dict create x $x y $x yq [expr {0.680 - 1.85e-3 * $dt}] \
        xp [expr {$x + 0.117}] yp [expr {$x + 0.117}] vgp 0.54 vgo 0.54 ad 0.54 \
        ta [expr {0.211 - 0.78e-3 * $dt}] nb 0.75 det 1.14 st 0.05]
    set terms {}
    dict for {node value} $values {
        lappend terms [format "v(%s.%s)=%.3f" $instance $node $value]
    }
    return ".nodeset [join $terms { }]"
}
