# Tests of meas/ac.tcl: complex arithmetic, Middlebrook's loop gain, phase margin.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ac.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}
set pi [expr {acos(-1.0)}]

# Frequencies from 1 Hz to 1 GHz, 40 a decade.
set F {}
for {set i 0} {$i <= 360} {incr i} {
    lappend F [expr {10.0 ** ($i / 40.0)}]
}

# poles A0 POLES: T(j*2*pi*f) = A0 / prod(1 + j*f/fk) over F, as {re im} lists; a pole at 0
# is an integrator (A0 is then its gain at 1 Hz).
proc poles {a0 ps} {
    set re {}
    set im {}
    foreach f $::F {
        set t [list $a0 0.0]
        foreach p $ps {
            if {$p == 0} {
                set t [empas::ac::cdiv $t [list 0.0 $f]]
            } else {
                set t [empas::ac::cdiv $t [list 1.0 [expr {$f / $p}]]]
            }
        }
        lappend re [lindex $t 0]
        lappend im [lindex $t 1]
    }
    return [list $re $im]
}

# two_pole A0 FD FP: the analytic {pm_deg fc_hz} of A0/((1+s/wd)(1+s/wp)): fc^2 = x solves
# (1 + x/fd^2)(1 + x/fp^2) = A0^2, and PM = 180 - atan(fc/fd) - atan(fc/fp).
proc two_pole {a0 fd fp} {
    set A [expr {1.0 / ($fd * $fd * $fp * $fp)}]
    set B [expr {1.0 / ($fd * $fd) + 1.0 / ($fp * $fp)}]
    set C [expr {$a0 * $a0 - 1.0}]
    set x [expr {2.0 * $C / ($B + sqrt($B * $B + 4.0 * $A * $C))}]
    set fc [expr {sqrt($x)}]
    set pm [expr {180.0 - (atan($fc / $fd) + atan($fc / $fp)) * 180.0 / $::pi}]
    return [list $pm $fc]
}

test ac-1.1 {complex product, quotient, modulus and phase} -body {
    list [empas::ac::cmul {1 2} {3 4}] [empas::ac::cdiv {-5 10} {3 4}] [empas::ac::cdiv {1 0} {2 0}] \
        [empas::ac::cabs {3 4}] [empas::ac::carg {0 1}] [empas::ac::carg {-1 0}] \
        [empas::ac::cadd {1 2} {3 -4}] [empas::ac::csub {1 2} {3 -4}]
} -result {{-5 10} {1.0 2.0} {0.5 0.0} 5.0 90.0 180.0 {4 -2} {-2 6}}

test ac-1.2 {division by zero fails} -body {
    empas::ac::cdiv {1 0} {0 0}
} -returnCodes error -match glob -result {*complex zero*}

test ac-2.1 {Middlebrook: T recovered from Tv and Ti with a complex impedance ratio} -body {
    # with a = Zs/Zl: Tv = T(1+a) + a and Ti = T(1+1/a) + 1/a
    lassign [poles 1e4 {100 2e6}] tre tim
    set tvre {}; set tvim {}; set tire {}; set tiim {}
    foreach f $F r $tre i $tim {
        set t [list $r $i]
        set a [list 0.05 [expr {$f / 2e5}]]
        set ia [empas::ac::cdiv {1 0} $a]
        lassign [empas::ac::cadd [empas::ac::cmul $t [empas::ac::cadd {1 0} $a]] $a] vr vi
        lassign [empas::ac::cadd [empas::ac::cmul $t [empas::ac::cadd {1 0} $ia]] $ia] ir ii
        lappend tvre $vr; lappend tvim $vi; lappend tire $ir; lappend tiim $ii
    }
    lassign [empas::ac::middlebrook $tvre $tvim $tire $tiim] re im
    set worst 0.0
    foreach r $re i $im a $tre b $tim {
        set e [expr {hypot($r - $a, $i - $b) / hypot($a, $b)}]
        set worst [expr {max($worst, $e)}]
    }
    list [expr {$worst < 1e-9}] [expr {abs([lindex $tvre 0] - [lindex $tre 0]) > 100}]
} -result {1 1}

test ac-2.2 {Middlebrook: Tv = Ti = T gives (T - 1)/2, not T (the formula is not an average)} -body {
    lassign [empas::ac::middlebrook {3.0} {0.0} {3.0} {0.0}] re im
    list $re $im
} -result {1.0 0.0}

test ac-2.3 {Middlebrook: unequal lists fail} -body {
    empas::ac::middlebrook {1 2} {0 0} {1 2} {0}
} -returnCodes error -match glob -result {*unequal length*}

test ac-2.4 {Middlebrook: NaN fails} -body {
    empas::ac::middlebrook {1 NaN} {0 0} {1 2} {0 0}
} -returnCodes error -match glob -result {*not a finite number*}

test ac-3.1 {log interpolation of the crossover, phase 0: PM 180} -body {
    # ln|T| from ln 10 to ln 0.5 over one decade: crosses at 10^(ln10/(ln10+ln2))
    set m [empas::ac::phase_margin {1 10 100 1000} {10 0.5 2 0.1} {0 0 0 0}]
    list [near [dict get $m fc_hz] [expr {10 ** (log(10) / (log(10) + log(2)))}] 1e-12] \
        [near [dict get $m pm_deg] 180.0 1e-12]
} -result {1 1}

test ac-3.2 {phase interpolated against log f at the crossover} -body {
    # |T| 10 then 0.1: crossing half-way in log f, at sqrt(10); phase -10 then -50: -30 there
    set t0 [list [expr {10 * cos(-10 * $pi / 180)}] [expr {10 * sin(-10 * $pi / 180)}]]
    set t1 [list [expr {0.1 * cos(-50 * $pi / 180)}] [expr {0.1 * sin(-50 * $pi / 180)}]]
    set m [empas::ac::phase_margin {1 10} [list [lindex $t0 0] [lindex $t1 0]] \
        [list [lindex $t0 1] [lindex $t1 1]]]
    list [near [dict get $m fc_hz] [expr {sqrt(10)}] 1e-12] [near [dict get $m pm_deg] 150.0 1e-12]
} -result {1 1}

test ac-3.3 {two-pole loop: PM = 180 - atan(fc/fd) - atan(fc/fp)} -body {
    lassign [two_pole 1e4 100 2e6] pm fc
    lassign [poles 1e4 {100 2e6}] re im
    set m [empas::ac::phase_margin $F $re $im]
    list [expr {abs([dict get $m pm_deg] - $pm) < 0.02}] [near [dict get $m fc_hz] $fc 1e-3] \
        [format %.1f $pm]
} -result {1 1 65.5}

test ac-3.4 {two-pole loop with the second pole lower: lower PM, both known} -body {
    lassign [two_pole 1e4 100 0.4e6] pm fc
    lassign [poles 1e4 {100 0.4e6}] re im
    set m [empas::ac::phase_margin $F $re $im]
    list [expr {abs([dict get $m pm_deg] - $pm) < 0.02}] [near [dict get $m fc_hz] $fc 1e-3] \
        [format %.1f $pm]
} -result {1 1 34.9}

test ac-3.5 {integrator times a pole (dominant pole below the sweep): PM -> 90 - atan(fc/fp)} -body {
    # fd = 0.01 Hz: the phase at 1 Hz is -89.4 deg, inside +-90
    lassign [two_pole 1e8 0.01 1e6] pm fc
    lassign [poles 1e8 {0.01 1e6}] re im
    set m [empas::ac::phase_margin $F $re $im]
    set simple [expr {90.0 - atan($fc / 1e6) * 180.0 / $pi}]
    list [expr {abs([dict get $m pm_deg] - $pm) < 0.02}] [expr {abs($pm - $simple) < 0.01}] \
        [format %.1f $pm]
} -result {1 1 51.8}

test ac-3.6 {three equal poles: the phase is unwrapped through -180, PM negative} -body {
    # fc = f1*sqrt(A0^(2/3) - 1), PM = 180 - 3*atan(fc/f1)
    set fc [expr {1e3 * sqrt(100 ** (2.0 / 3) - 1)}]
    set pm [expr {180.0 - 3 * atan($fc / 1e3) * 180.0 / $pi}]
    lassign [poles 100 {1e3 1e3 1e3}] re im
    set m [empas::ac::phase_margin $F $re $im]
    list [expr {abs([dict get $m pm_deg] - $pm) < 0.05}] [near [dict get $m fc_hz] $fc 2e-3] \
        [format %.1f $pm]
} -result {1 1 -52.7}

test ac-4.1 {a loop given with the wrong sign fails} -body {
    lassign [poles -1e4 {100 2e6}] re im
    empas::ac::phase_margin $F $re $im
} -returnCodes error -match glob -result {*not positive at the lowest frequency*wrong sign*}

test ac-4.2 {a pure integrator (no DC within the sweep) fails: phase beyond -90 deg} -body {
    lassign [poles 1e6 {0 1e6}] re im
    empas::ac::phase_margin $F $re $im
} -returnCodes error -match glob -result {*not positive*}

test ac-4.3 {|T| below 1 at the first point fails} -body {
    lassign [poles 0.5 {100 2e6}] re im
    empas::ac::phase_margin $F $re $im
} -returnCodes error -match glob -result {*< 1 at the lowest frequency*}

test ac-4.4 {|T| never below 1 fails} -body {
    empas::ac::phase_margin {1 10 100} {10 5 2} {0 0 0}
} -returnCodes error -match glob -result {*never falls below 1*}

test ac-4.5 {unequal lists fail} -body {
    empas::ac::phase_margin {1 10 100} {10 5} {0 0 0}
} -returnCodes error -match glob -result {*3 frequencies for 2 real*}

test ac-4.6 {NaN fails} -body {
    empas::ac::phase_margin {1 10 100} {10 nan 0.1} {0 0 0}
} -returnCodes error -match glob -result {*not a finite number*}

test ac-4.7 {frequencies that do not rise fail} -body {
    empas::ac::phase_margin {1 100 10} {10 1 0.1} {0 0 0}
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests
