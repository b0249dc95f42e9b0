# Tests of meas/fit.tcl: least-squares line and largest distance from it.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas fit.tcl]

# near A B REL: |A - B| <= REL*|B| (or <= REL when B is 0).
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

test fit-1.1 {exact line: slope and intercept with their signs} -body {
    lassign [empas::fit::line {1 2 3 4} {1.0 -1.0 -3.0 -5.0}] a b
    list [near $a -2.0 1e-12] [near $b 3.0 1e-12]
} -result {1 1}

test fit-1.2 {microsecond times and microampere currents} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {12e-6 + $i * 8e-9}]
        lappend xs $t
        lappend ys [expr {3e-6 + 40.25 * ($t - 12e-6)}]
    }
    lassign [empas::fit::line $xs $ys] a b
    list [near $a 40.25 1e-9] [near [expr {$a * 12e-6 + $b}] 3e-6 1e-9] \
        [expr {[empas::fit::maxdev $xs $ys] < 1e-15}]
} -result {1 1 1}

test fit-1.3 {three points with a bump: slope 0, intercept 1/3, largest distance 2/3} -body {
    lassign [empas::fit::line {0 1 2} {0 1 0}] a b
    list [near $a 0.0 1e-12] [near $b [expr {1.0 / 3}] 1e-12] \
        [near [empas::fit::maxdev {0 1 2} {0 1 0}] [expr {2.0 / 3}] 1e-12]
} -result {1 1 1}

test fit-1.4 {bump of either sign gives a positive distance} -body {
    near [empas::fit::maxdev {0 1 2} {0 -1 0}] [expr {2.0 / 3}] 1e-12
} -result 1

test fit-1.5 {one point off a line of four: known residuals} -body {
    # fit slope 0.3, intercept -0.2 (by hand); residuals 0.2 -0.1 -0.4 0.3: the worst is 0.4
    set xs {0 1 2 3}
    set ys {0 0 0 1}
    lassign [empas::fit::line $xs $ys] a b
    list [near $a 0.3 1e-12] [near $b -0.2 1e-12] [near [empas::fit::maxdev $xs $ys] 0.4 1e-12]
} -result {1 1 1}

test fit-1.5b {the same bump mirrored: the worst point now comes before the others} -body {
    # mirror image of fit-1.5: residuals 0.3 -0.4 -0.1 0.2
    list [near [empas::fit::maxdev {0 1 2 3} {1 0 0 0}] 0.4 1e-12] \
        [near [lindex [empas::fit::line {0 1 2 3} {1 0 0 0}] 0] -0.3 1e-12]
} -result {1 1}

test fit-1.6 {parabola on [0, 1]: largest distance 1/6 (continuous limit)} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 2000} {incr i} {
        set x [expr {$i / 2000.0}]
        lappend xs $x
        lappend ys [expr {$x * $x}]
    }
    near [empas::fit::maxdev $xs $ys] [expr {1.0 / 6}] 2e-3
} -result 1

test fit-2.1 {fewer than 3 points fails} -body {
    empas::fit::line {0 1} {0 1}
} -returnCodes error -match glob -result {*fewer than 3*}

test fit-2.2 {unequal lengths fail} -body {
    empas::fit::line {0 1 2 3} {0 1 2}
} -returnCodes error -match glob -result {*4 x values for 3 y values*}

test fit-2.3 {zero spread of x fails, also through maxdev} -body {
    list [catch {empas::fit::line {0.1 0.1 0.1} {1 2 3}} m1] $m1 \
        [catch {empas::fit::maxdev {2 2 2 2} {1 2 3 4}}]
} -match glob -result {1 {*zero spread*} 1}

test fit-3.1 {timeline: an exact line, sampled unevenly, with its signs} -body {
    lassign [empas::fit::timeline {1e-6 1.1e-6 1.15e-6 1.9e-6 2e-6} \
        {1e-6 0.8e-6 0.7e-6 -0.8e-6 -1e-6}] a b
    list [near $a -2.0 1e-9] [near [expr {$a * 1e-6 + $b}] 1e-6 1e-9] \
        [expr {[empas::fit::timemaxdev {0 1 2} {3 5 7}] < 1e-12}]
} -result {1 1 1}

test fit-3.2 {timeline of a triangle 0, 1, 0 over 0 to 2: slope 0, the mean 1/2 (line gives 1/3)} -body {
    lassign [empas::fit::timeline {0 1 2} {0 1 0}] a b
    list [near $a 0.0 1e-12] [near $b 0.5 1e-12] [near [empas::fit::timemaxdev {0 1 2} {0 1 0}] 0.5 1e-12]
} -result {1 1 1}

test fit-3.3 {timeline: samples added on a straight stretch move nothing; line moves} -body {
    set xs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 2}
    set ys {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 0}
    lassign [empas::fit::timeline $xs $ys] a b
    lassign [empas::fit::line $xs $ys] c d
    list [near $a 0.0 1e-12] [near $b 0.5 1e-12] [expr {abs($d - 0.5) > 0.05}]
} -result {1 1 1}

test fit-3.4 {timeline of a ramp that bends up at its end: the integrals by hand} -body {
    # y = 0 on [0, 1], y = t - 1 on [1, 2]: over [0, 2] the line minimising the integral of
    # the squared error has slope 1/2 and intercept -1/4 (normal equations by hand)
    lassign [empas::fit::timeline {0 1 2} {0 0 1}] a b
    list [near $a 0.5 1e-12] [near $b -0.25 1e-12]
} -result {1 1}

test fit-4.1 {timeline: fewer than 2 samples, unequal lengths, zero span or time running back fail} -body {
    list [catch {empas::fit::timeline {0} {1}} m1] $m1 \
        [catch {empas::fit::timeline {0 1 2} {0 1}} m2] $m2 \
        [catch {empas::fit::timeline {1 1 1} {0 1 2}} m3] $m3 \
        [catch {empas::fit::timemaxdev {0 2 1} {0 1 2}} m4] $m4
} -match glob -result {1 {*fewer than 2*} 1 {*3 times for 2 values*} 1 {*zero span*} 1 {*backwards*}}

cleanupTests
