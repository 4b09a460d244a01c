# tests of scripts/bench_minutes.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_minutes.tcl]

# a run folder with its two files, the log written seconds after the command
proc run_files {dir name start seconds} {
    file mkdir $dir
    set cmd [file join $dir $name.log.cmd]
    set log [file join $dir $name.log]
    close [open $cmd w]
    close [open $log w]
    file mtime $cmd $start
    file mtime $log [expr {$start + $seconds}]
}

set t0 1800000000

test minutes-1 {runs add up under their bench, corners and samples alike} -setup {
    set build [makeDirectory minutes1]
    run_files [file join $build pll spec swing tt] run $t0 120
    run_files [file join $build pll spec swing ss_temp-40] run $t0 300
    run_files [file join $build pll spec spur tt] command $t0 45
    run_files [file join $build bank spec bankcap ff] run $t0 6
} -body {
    lsort -stride 2 [bench_minutes::collect $build]
} -cleanup {
    removeDirectory minutes1
} -result {bank/bankcap 6 pll/spur 45 pll/swing 420}

test minutes-2 {a fault's copy keeps its own label} -setup {
    set build [makeDirectory minutes2]
    run_files [file join $build pll faults cp spec cycles tt] command $t0 200
    run_files [file join $build pll spec cycles tt] command $t0 100
} -body {
    lsort -stride 2 [bench_minutes::collect $build]
} -cleanup {
    removeDirectory minutes2
} -result {pll/cycles 100 pll/faults/cp/cycles 200}

test minutes-3 {the report lists benches in order with the sum} -body {
    bench_minutes::report [dict create pll/swing 420 bank/bankcap 6]
} -match regexp -result {^  bank/bankcap +0\.1\n  pll/swing +7\.0\n  sum of the runs +7\.1$}

test minutes-4 {a run with no log fails} -setup {
    set build [makeDirectory minutes4]
    run_files [file join $build pll spec swing tt] run $t0 10
    file delete [file join $build pll spec swing tt run.log]
} -body {
    bench_minutes::collect $build
} -cleanup {
    removeDirectory minutes4
} -returnCodes error -match glob -result {*did not finish}

test minutes-5 {a log older than its command fails} -setup {
    set build [makeDirectory minutes5]
    run_files [file join $build pll spec swing tt] run $t0 -5
} -body {
    bench_minutes::collect $build
} -cleanup {
    removeDirectory minutes5
} -returnCodes error -match glob -result {*older than*}

test minutes-6 {an empty build folder fails} -setup {
    set build [makeDirectory minutes6]
} -body {
    bench_minutes::collect $build
} -cleanup {
    removeDirectory minutes6
} -returnCodes error -match glob -result {*no run under*}

test minutes-7 {a run outside any spec folder fails} -setup {
    set build [makeDirectory minutes7]
    run_files [file join $build pll swing tt] run $t0 10
} -body {
    bench_minutes::collect $build
} -cleanup {
    removeDirectory minutes7
} -returnCodes error -match glob -result {*no spec/BENCH folder}

test minutes-8 {a fault's patch counts under the fault, its wrapping run not at all} -setup {
    set build [makeDirectory minutes8]
    run_files [file join $build pll faults logic_band_order] patch $t0 2
    run_files [file join $build pll faults logic_band_order] run $t0 80
    run_files [file join $build pll faults logic_band_order spec logic no_corners] command $t0 50
} -body {
    lsort -stride 2 [bench_minutes::collect $build]
} -cleanup {
    removeDirectory minutes8
} -result {pll/faults/logic_band_order 2 pll/faults/logic_band_order/logic 50}

test minutes-9 {a run deeper in a fault's folder but outside spec fails} -setup {
    set build [makeDirectory minutes9]
    run_files [file join $build pll faults cp other] run $t0 10
} -body {
    bench_minutes::collect $build
} -cleanup {
    removeDirectory minutes9
} -returnCodes error -match glob -result {*no spec/BENCH folder}

test minutes-10 {a drawn cell's runs count under the cell, in a fault's copy too} -setup {
    set build [makeDirectory minutes10]
    run_files [file join $build pll cells bank] extract $t0 12
    run_files [file join $build pll cells bank] netgen $t0 3
    run_files [file join $build pll faults cp run cells varactor] extract $t0 7
    run_files [file join $build bank drc] main $t0 4
} -body {
    lsort -stride 2 [bench_minutes::collect $build]
} -cleanup {
    removeDirectory minutes10
} -result {bank/drc 4 pll/cells/bank 15 pll/faults/cp/cells/varactor 7}

test minutes-11 {a folder deeper than cells/CELL fails} -setup {
    set build [makeDirectory minutes11]
    run_files [file join $build pll cells bank extra] extract $t0 12
} -body {
    bench_minutes::collect $build
} -cleanup {
    removeDirectory minutes11
} -returnCodes error -match glob -result {*no spec/BENCH folder}

test minutes-12 {the given netlist's comparison counts under its cell, in a fault's copy too} -setup {
    set build [makeDirectory minutes12]
    run_files [file join $build pll cells bank] netgen $t0 3
    run_files [file join $build pll cells bank given] netgen $t0 5
    run_files [file join $build pll faults cp run cells varactor given] netgen $t0 2
} -body {
    lsort -stride 2 [bench_minutes::collect $build]
} -cleanup {
    removeDirectory minutes12
} -result {pll/cells/bank 8 pll/faults/cp/cells/varactor 2}

cleanupTests
