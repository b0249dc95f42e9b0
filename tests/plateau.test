# Tests of meas/plateau.tcl: plateaus of piecewise-constant VIN and VOUT.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas plateau.tcl]

test plateau-1.1 {runs: a step splits the samples at the step} -body {
    empas::plateau::runs {1 1 1 1.5 2 2 2} {3 3 3 3 3 3 3} 0.002
} -result {{0 2} {3 3} {4 6}}

test plateau-1.2 {runs: a wiggle inside 2 mV stays in the run, 3 mV does not} -body {
    list [empas::plateau::runs {1.0 1.0015 1.0 1.0} {2 2 2 2} 0.002] \
        [empas::plateau::runs {1.0 1.003 1.0 1.0} {2 2 2 2} 0.002]
} -result {{{0 3}} {{0 0} {1 1} {2 3}}}

test plateau-1.3 {runs: VOUT alone moving splits too} -body {
    empas::plateau::runs {1 1 1 1} {2 2 2.3 2.3} 0.002
} -result {{0 1} {2 3}}

test plateau-1.4 {runs are measured from their end: a slow drift ends a run 2 mV back} -body {
    # 1 mV a sample: each run holds the samples within 2 mV of its last one
    empas::plateau::runs {1.000 1.001 1.002 1.003 1.004 1.005} {2 2 2 2 2 2} 0.0020001
} -result {{0 2} {3 5}}

# Times 0..29 s, clock edges every 1 s from 0.5 s: plateau A holds edges 0.5 .. 9.5,
# a ramp 10 .. 11, plateau B from 12 to 29.
proc steps {} {
    set T {}
    set vin {}
    set vout {}
    for {set i 0} {$i < 30} {incr i} {
        lappend T [expr {$i * 1.0}]
        if {$i < 10} {
            lappend vin 1.0
            lappend vout 3.3
        } elseif {$i < 12} {
            lappend vin [expr {1.0 + 0.2 * ($i - 9)}]
            lappend vout 3.3
        } else {
            lappend vin 1.6
            lappend vout 3.3
        }
    }
    set edges {}
    for {set k 0} {$k < 30} {incr k} {
        lappend edges [expr {$k + 0.5}]
    }
    return [list $T $vin $vout $edges]
}

test plateau-2.1 {find: two plateaus, the ramp samples left out, dV rounded to 1 mV} -body {
    lassign [steps] T vin vout edges
    set out {}
    foreach p [empas::plateau::find $T $vin $vout $edges] {
        lappend out [list [dict get $p t0] [dict get $p t1] [dict get $p dv] \
            [llength [dict get $p cycles]] [lindex [dict get $p cycles] 0]]
    }
    set out
} -result {{0.0 9.0 2.3 8 {0.5 1.5}} {12.0 29.0 1.7 16 {12.5 13.5}}}

test plateau-2.2 {find: a plateau of 2 whole cycles fails} -body {
    lassign [steps] T vin vout edges
    empas::plateau::find [lrange $T 0 15] [lrange $vin 0 15] [lrange $vout 0 15] $edges
} -returnCodes error -match glob -result {*holds 2 whole cycles, fewer than 3*}

test plateau-2.4 {find: a ramp sample that ends the run does not shift dV} -body {
    # the sample at 10 s is 1.8 mV up the ramp, inside the run; vin is taken over the
    # measured cycle, so dV stays 2.3 V (the run's end would give 2.298 V)
    lassign [steps] T vin vout edges
    set vin [lreplace $vin 10 10 1.0018]
    set p [lindex [empas::plateau::find $T $vin $vout $edges] 0]
    list [dict get $p t1] [dict get $p dv] [dict get $p vin]
} -result {10.0 2.3 1.0}

test plateau-2.3 {near: 5 mV either side} -body {
    list [empas::plateau::near 2.305 2.3] [empas::plateau::near 2.295 2.3] \
        [empas::plateau::near 2.306 2.3] [empas::plateau::near 0.494 0.5]
} -result {1 1 0 0}

cleanupTests
