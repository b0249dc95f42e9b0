# Tests of meas/model.tcl: the model's parameters from block runs, and its parameter file.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# points of a front end with K, R0, VOFF and a V_O - V_I offset C0, at dV = 0.5 .. 2.3 V
proc frontend_points {k r0 voff c0} {
    set dvs {}; set vovis {}; set i1s {}
    for {set i 0} {$i <= 18} {incr i} {
        set dv [expr {0.5 + 0.1 * $i}]
        lappend dvs $dv
        lappend vovis [expr {$k * $dv + $c0}]
        lappend i1s [expr {($k * $dv - $voff) / $r0}]
    }
    return [list $dvs $vovis $i1s]
}

test model-1.1 {front end: K, R0 and VOFF come back from exact points} -body {
    lassign [frontend_points 0.33 75e3 0.005 0.012] dvs vovis i1s
    set f [empas::model::frontend $dvs $vovis $i1s]
    list [near [dict get $f K] 0.33 1e-9] [near [dict get $f R0] 75e3 1e-9] \
        [near [dict get $f VOFF] 0.005 1e-6]
} -result {1 1 1}

test model-1.2 {front end: a negative offset (I1 above the line through 0) keeps its sign} -body {
    lassign [frontend_points 0.30 90e3 -0.02 0.0] dvs vovis i1s
    near [dict get [empas::model::frontend $dvs $vovis $i1s] VOFF] -0.02 1e-6
} -result 1

test model-1.3 {front end: R0 doubled halves I1, not K} -body {
    lassign [frontend_points 0.33 150e3 0.0 0.0] dvs vovis i1s
    set f [empas::model::frontend $dvs $vovis $i1s]
    list [near [dict get $f K] 0.33 1e-9] [near [dict get $f R0] 150e3 1e-9]
} -result {1 1}

test model-1.4 {front end: I1 falling with VOUT - VIN (a swapped input) is refused} -body {
    lassign [frontend_points 0.33 75e3 0.0 0.0] dvs vovis i1s
    empas::model::frontend $dvs $vovis [lreverse $i1s]
} -returnCodes error -match glob -result {*does not rise*}

test model-1.5 {front end: lists of unequal length are refused} -body {
    lassign [frontend_points 0.33 75e3 0.0 0.0] dvs vovis i1s
    empas::model::frontend $dvs $vovis [lrange $i1s 1 end]
} -returnCodes error -match glob -result {*points*}

test model-2.1 {through the origin: an exact line} -body {
    near [empas::model::through_origin {1e-6 5e-6 10e-6} {3.7 18.5 37.0}] 3.7e6 1e-12
} -result 1

test model-2.2 {through the origin: points off the line weigh by x squared} -body {
    # y = 2x at x = 1 and y = 4x at x = 3: (2 + 36) / (1 + 9) = 3.8
    near [empas::model::through_origin {1 3} {2 12}] 3.8 1e-12
} -result 1

test model-2.3 {through the origin: the same in the other order} -body {
    near [empas::model::through_origin {3 1} {12 2}] 3.8 1e-12
} -result 1

test model-2.4 {through the origin: one point, or every x at 0, is refused} -body {
    list [catch {empas::model::through_origin {1} {2}}] \
        [catch {empas::model::through_origin {0 0} {1 2}}]
} -result {1 1}

set tmp [file join [temporaryDirectory] model_params_test.txt]
set good [dict create K 0.32 VOFF -0.006 R0 75e3 SQ 3.7e6 A0 0.45 T_RST 16.9 TAU_EN 111]

proc put {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

test model-3.1 {parameter file: written and read back} -body {
    empas::model::write $::tmp $::good
    set p [empas::model::read $::tmp]
    list [near [dict get $p SQ] 3.7e6 1e-7] [near [dict get $p VOFF] -0.006 1e-7] [dict size $p]
} -result {1 1 7}

test model-3.2 {parameter file: writing without a parameter is refused} -body {
    empas::model::write $::tmp [dict remove $::good TAU_EN]
} -returnCodes error -match glob -result {*parameters*}

test model-3.3 {parameter file: an unknown name is refused} -body {
    put $::tmp "K = 0.3\nVOFF = 0\nR0 = 7e4\nSQ = 3e6\nA0 = 0.4\nT_RST = 16\nTAU_EN = 100\nGAIN = 2\n"
    empas::model::read $::tmp
} -returnCodes error -match glob -result {*GAIN is not a parameter*}

test model-3.4 {parameter file: a garbled line is refused} -body {
    put $::tmp "K = 0.3\nVOFF = 0\nR0 = 7e4 ohm\nSQ = 3e6\nA0 = 0.4\nT_RST = 16\nTAU_EN = 100\n"
    empas::model::read $::tmp
} -returnCodes error -match glob -result {*not NAME = number*}

test model-3.5 {parameter file: a missing parameter is refused} -body {
    put $::tmp "K = 0.3\nVOFF = 0\nR0 = 7e4\nSQ = 3e6\nA0 = 0.4\nT_RST = 16\n"
    empas::model::read $::tmp
} -returnCodes error -match glob -result {*has no TAU_EN*}

test model-3.6 {parameter file: a repeated name is refused} -body {
    put $::tmp "K = 0.3\nK = 0.31\nVOFF = 0\nR0 = 7e4\nSQ = 3e6\nA0 = 0.4\nT_RST = 16\nTAU_EN = 1\n"
    empas::model::read $::tmp
} -returnCodes error -match glob -result {*given twice*}

test model-3.7 {parameter file: a missing file is refused} -body {
    empas::model::read [file join [temporaryDirectory] no_such_params.txt]
} -returnCodes error -match glob -result {*no parameter file*}

file delete -force $tmp
cleanupTests
