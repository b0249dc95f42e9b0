# Tests of meas/settle.tcl: settling time into a band about the final value.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settle.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

# expo FINAL TAU T0: FINAL*(1 - exp(-(t - T0)/TAU)) after T0 (0 before), 0 to 10 us every 2 ns.
proc expo {final tau t0} {
    set T {}
    set Y {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 2e-9}]
        lappend T $t
        lappend Y [expr {$t <= $t0 ? 0.0 : $final * (1 - exp(-($t - $t0) / $tau))}]
    }
    return [list $T $Y]
}

test settle-1.1 {first-order rise: tau*ln(1/tol) after T0} -body {
    lassign [expo 10e-6 0.3e-6 1e-6] T Y
    set ts [empas::settle::time $T $Y 1e-6 10e-6 0.02]
    near $ts [expr {0.3e-6 * log(50.0)}] 1e-3
} -result 1

test settle-1.2 {a tighter band takes longer: 0.5% gives tau*ln(200)} -body {
    lassign [expo 10e-6 0.3e-6 1e-6] T Y
    near [empas::settle::time $T $Y 1e-6 10e-6 0.005] [expr {0.3e-6 * log(200.0)}] 1e-3
} -result 1

test settle-1.3 {falling signal to a negative final value: the band is about |FINAL|} -body {
    lassign [expo -4.0 0.5e-6 2e-6] T Y
    near [empas::settle::time $T $Y 2e-6 -4.0 0.02] [expr {0.5e-6 * log(50.0)}] 1e-3
} -result 1

test settle-1.4 {overshoot: the last exit counts, not the first entry} -body {
    # 0 -> 1.2 at t = 1, -> 0.9 at 2, -> 1.0 at 3, then flat: last inside 2% from 2.8
    empas::settle::time {0 1 2 3 4 5} {0 1.2 0.9 1.0 1.0 1.0} 0 1.0 0.02
} -result 2.8

test settle-1.5 {inside the band from T0 on: 0} -body {
    empas::settle::time {0 1 2 3} {5 1.01 0.99 1.0} 1 1.0 0.02
} -result 0.0

test settle-1.6 {T0 between samples: the value is interpolated there} -body {
    # at T0 = 0.5 the value is 0.5, outside; it enters the band at 0.98
    empas::settle::time {0 1 2} {0 1 1} 0.5 1.0 0.02
} -match glob -result {0.48*}

test settle-2.1 {the last sample outside the band fails} -body {
    empas::settle::time {0 1 2 3} {0 0.5 0.9 0.95} 0 1.0 0.02
} -returnCodes error -match glob -result {*not settled*}

test settle-2.2 {a final value of 0 fails} -body {
    empas::settle::time {0 1 2} {1 0 0} 0 0.0 0.02
} -returnCodes error -match glob -result {*final value is 0*}

test settle-2.3 {T0 after the data fails} -body {
    empas::settle::time {0 1 2} {1 1 1} 3 1.0 0.02
} -returnCodes error -match glob -result {*outside the data*}

test settle-2.4 {unequal lengths fail} -body {
    empas::settle::time {0 1 2} {1 1} 0 1.0 0.02
} -returnCodes error -match glob -result {*3 times for 2 values*}

cleanupTests
