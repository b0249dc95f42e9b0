# Tests of meas/cycle.tcl: clock edges, cycles and the figures over a cycle.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas cycle.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

# saw M A ?H? ?N?: N cycles of 1 us (rising clock edges at 0.3 us + k us), sampled every H;
# in each cycle the current is M*tau + A*(tau/P)^2 up to 20 ns before its end, then falls to
# 0 by the end. Returns {T I CLK} (CLK 0..1.2 V, 2 ns edges).
proc saw {m a {h 1e-9} {n 3}} {
    set P 1e-6
    set phase 0.3e-6
    set T {}
    set I {}
    set C {}
    set steps [expr {round(($phase + $n * $P + 0.2e-6) / $h)}]
    set top [expr {$P - 20e-9}]
    for {set j 0} {$j <= $steps} {incr j} {
        set t [expr {$j * $h}]
        set x [expr {$t - $phase}]
        set k [expr {floor($x / $P + 1e-9)}]
        set tau [expr {max(0.0, $x - $k * $P)}]
        if {$x < 0} {
            set i 0.0
        } elseif {$tau < $top} {
            set i [expr {($m - $a / $P) * $tau + $a * ($tau / $P) ** 2}]
        } else {
            set i [expr {(($m - $a / $P) * $top + $a * ($top / $P) ** 2) * ($P - $tau) / 20e-9}]
        }
        set ph [expr {$x - floor($x / $P + 1e-9) * $P}]
        if {$ph < 1e-9} {
            set c [expr {0.6 + 0.6 * $ph / 1e-9}]
        } elseif {$ph < 0.5 * $P - 1e-9} {
            set c 1.2
        } elseif {$ph < 0.5 * $P + 1e-9} {
            set c [expr {1.2 - 0.6 * ($ph - 0.5 * $P + 1e-9) / 1e-9}]
        } elseif {$ph < $P - 1e-9} {
            set c 0.0
        } else {
            set c [expr {0.6 * ($ph - $P + 1e-9) / 1e-9}]
        }
        lappend T $t
        lappend I $i
        lappend C $c
    }
    return [list $T $I $C]
}

test cycle-1.1 {rising edges interpolated; falling edges left out} -body {
    empas::cycle::rising {0 1 2 3 4 5 6} {0 0 1 1 0 0 1} 0.25
} -result {1.25 5.25}

test cycle-1.2 {a sample exactly on the threshold is the crossing} -body {
    empas::cycle::rising {0 1 2 3 4} {0 0.5 1 0 0.5} 0.5
} -result {1.0 4.0}

test cycle-1.3 {no crossing: no edge} -body {
    empas::cycle::rising {0 1 2} {1 1 1} 0.5
} -result {}

test cycle-1.4 {midpoint of the swing} -body {
    near [empas::cycle::midpoint {0.1 1.3 0.7 0.1}] 0.7 1e-12
} -result 1

test cycle-1.5 {clock of the sawtooth: edges at 0.3 us + k us} -body {
    lassign [saw 40.0 0.0 5e-9 3] T I C
    set e [empas::cycle::rising $T $C [empas::cycle::midpoint $C]]
    set ok [expr {[llength $e] == 4}]
    foreach t $e k {0 1 2 3} {
        if {abs($t - (0.3e-6 + $k * 1e-6)) > 1e-12} {set ok 0}
    }
    set ok
} -result 1

test cycle-1.6 {whole cycles inside a span} -body {
    empas::cycle::cycles {1 2 3 4 5} 1.5 4.2
} -result {{2 3} {3 4}}

test cycle-1.7 {check_time: a time axis that runs backwards fails} -body {
    empas::cycle::check_time {0 1 2 1.5 3}
} -returnCodes error -match glob -result {*runs backwards*}

test cycle-2.1 {window: the samples with T0 <= t <= T1, ends included} -body {
    set T {}
    for {set i 0} {$i < 30} {incr i} {lappend T [expr {$i * 1.0}]}
    lassign [empas::cycle::window $T $T 5.0 16.0] ts ys
    list [llength $ts] [lindex $ts 0] [lindex $ts end] [lindex $ys end]
} -result {12 5.0 16.0 16.0}

test cycle-2.2 {window of fewer than 10 samples fails} -body {
    empas::cycle::window {0 1 2 3 4 5 6 7 8 9 10} {0 1 2 3 4 5 6 7 8 9 10} 2.5 9.5
} -returnCodes error -match glob -result {*holds 7 samples, fewer than 10*}

test cycle-2.3 {window that ends before it starts fails} -body {
    empas::cycle::window {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*ends before it starts*}

test cycle-3.1 {slope of a sawtooth over a cycle from its rising edge} -body {
    lassign [saw 40.25 0.0] T I C
    near [empas::cycle::slope $T $I 1.3e-6 1e-6] 40.25 1e-9
} -result 1

test cycle-3.2 {a window started at the falling edge takes in the reset and is far off} -body {
    lassign [saw 40.25 0.0] T I C
    expr {abs([empas::cycle::slope $T $I 1.8e-6 1e-6] - 40.25) > 20}
} -result 1

test cycle-3.3 {slope of a bowed ramp is its mean slope over the middle 80%} -body {
    # I = m*tau + a*((tau/P)^2 - tau/P): its line over [0.1P, 0.9P] has slope m exactly
    lassign [saw 17.5 2e-6] T I C
    # (to within a sample dropped at an end of the window: 1e-4)
    near [empas::cycle::slope $T $I 2.3e-6 1e-6] 17.5 3e-4
} -result 1

test cycle-3.4 {slope: a period that is not positive fails} -body {
    lassign [saw 40.0 0.0] T I C
    empas::cycle::slope $T $I 1.3e-6 0
} -returnCodes error -match glob -result {*not positive*}

test cycle-4.1 {tlin of a straight ramp is 0} -body {
    lassign [saw 40.0 0.0] T I C
    expr {[empas::cycle::tlin $T $I 1.3e-6 1e-6] < 1e-6}
} -result 1

test cycle-4.2 {tlin of a bowed ramp: a*(0.4^2)*(2/3) over the peak} -body {
    # a parabola symmetric about the window's centre: the time-weighted line is its mean over
    # the window, so the ends lie 0.16*a*(1 - 1/3) from it; the peak is at 0.98 P
    set m 40.0
    set a 2e-6
    lassign [saw $m $a] T I C
    set peak [expr {($m - $a / 1e-6) * 0.98e-6 + $a * 0.98 ** 2}]
    set want [expr {100.0 * 0.16 * $a * (2.0 / 3) / $peak}]
    list [near [empas::cycle::tlin $T $I 1.3e-6 1e-6] $want 2e-3] [format %.3f $want]
} -result {1 0.545}

test cycle-4.2b {tlin and slope do not move when a stretch of the ramp is sampled densely} -body {
    # a ramp with a dip at the cycle's start, straight between its vertices; copy B adds 2000
    # samples on the straight stretch around mid-cycle (a simulator's steps at an edge there)
    set T {}; set I {}
    foreach {t i} {0.0 0.0 0.05 0.0 0.1 1.0 0.15 1.2 0.3 3.0 0.6 6.0 0.9 9.0 1.0 10.0} {
        lappend T [expr {1e-6 + $t * 1e-6}]
        lappend I [expr {$i * 1e-6}]
    }
    set TA {}; set IA {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {min(2e-6, 1e-6 + $k * 1e-9)}]
        lappend TA $t
        lappend IA [empas::cycle::at $T $I $t]
    }
    set TB {}; set IB {}
    foreach t $TA i $IA {
        lappend TB $t
        lappend IB $i
        if {$t >= 1.45e-6 && $t < 1.55e-6} {
            for {set j 1} {$j < 20} {incr j} {
                set u [expr {$t + $j * 0.05e-9}]
                lappend TB $u
                lappend IB [empas::cycle::at $T $I $u]
            }
        }
    }
    set ta [empas::cycle::tlin $TA $IA 1e-6 1e-6]
    set tb [empas::cycle::tlin $TB $IB 1e-6 1e-6]
    set sa [empas::cycle::slope $TA $IA 1e-6 1e-6]
    set sb [empas::cycle::slope $TB $IB 1e-6 1e-6]
    list [expr {[llength $TB] - [llength $TA]}] [near $tb $ta 1e-9] [near $sb $sa 1e-9] \
        [expr {$ta > 1.0}]
} -result {1900 1 1 1}

test cycle-4.3 {tlin with no positive peak fails} -body {
    lassign [saw -40.0 0.0] T I C
    empas::cycle::tlin $T $I 1.3e-6 1e-6
} -returnCodes error -match glob -result {*not above zero*}

test cycle-5.1 {peak of a sawtooth: the top of its ramp at 0.98 P} -body {
    lassign [saw 40.0 0.0] T I C
    near [empas::cycle::peak $T $I 1.3e-6 2.3e-6] [expr {40.0 * 0.98e-6}] 1e-9
} -result 1

test cycle-5.2 {peak over a window of fewer than 10 samples fails} -body {
    empas::cycle::peak {0 1 2 3} {1 2 3 4} 0 3
} -returnCodes error -match glob -result {*fewer than 10*}

# glitched T I G: I with G added from 4 to 8 ns after each rising edge of saw (0.3 us + k us).
proc glitched {T I g} {
    set out {}
    foreach t $T i $I {
        set tau [expr {fmod($t - 0.3e-6 + 1e-12, 1e-6)}]
        if {$t >= 0.3e-6 && $tau >= 4e-9 && $tau < 8e-9} {
            set i [expr {$i + $g}]
        }
        lappend out $i
    }
    return $out
}

test cycle-5.3 {rampend: the ramp's top before the edge, not a glitch twice its height after it} -body {
    lassign [saw 40.0 0.0] T I C
    set I [glitched $T $I 80e-6]
    set top [expr {40.0 * 0.98e-6}]
    list [near [empas::cycle::rampend $T $I 1.3e-6 2.3e-6] $top 1e-9] \
        [near [empas::cycle::peak $T $I 1.3e-6 2.3e-6] 80e-6 0.01]
} -result {1 1}

test cycle-5.4 {rampend of unequal cycles, in both orders: each cycle's own top} -body {
    # two cycles whose slopes differ: 40 A/s then 20 A/s, and the reverse
    lassign [saw 40.0 0.0] T I40 C
    lassign [saw 20.0 0.0] - I20 -
    set Ia {}; set Ib {}
    foreach t $T a $I40 b $I20 {
        lappend Ia [expr {$t < 2.3e-6 ? $a : $b}]
        lappend Ib [expr {$t < 2.3e-6 ? $b : $a}]
    }
    list [format %.4g [expr {1e6 * [empas::cycle::rampend $T $Ia 1.3e-6 2.3e-6]}]] \
        [format %.4g [expr {1e6 * [empas::cycle::rampend $T $Ia 2.3e-6 3.3e-6]}]] \
        [format %.4g [expr {1e6 * [empas::cycle::rampend $T $Ib 1.3e-6 2.3e-6]}]] \
        [format %.4g [expr {1e6 * [empas::cycle::rampend $T $Ib 2.3e-6 3.3e-6]}]]
} -result {39.2 19.6 19.6 39.2}

test cycle-5.5 {rampend of a cycle that ends before it starts fails} -body {
    lassign [saw 40.0 0.0] T I C
    empas::cycle::rampend $T $I 2.3e-6 1.3e-6
} -returnCodes error -match glob -result {*ends before it starts*}

test cycle-5.6 {tlin is taken against the ramp's end: a glitch after the edge changes nothing} -body {
    lassign [saw 40.0 2e-6] T I C
    set clean [empas::cycle::tlin $T $I 1.3e-6 1e-6]
    set I [glitched $T $I 80e-6]
    near [empas::cycle::tlin $T $I 1.3e-6 1e-6] $clean 1e-9
} -result 1

test cycle-6.1 {mean of a line over a span whose ends fall between samples} -body {
    set T {}
    set Y {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend T [expr {$i * 1.0}]
        lappend Y [expr {2.0 * $i + 1}]
    }
    near [empas::cycle::mean $T $Y 1.5 3.5] 6.0 1e-12
} -result 1

test cycle-6.2 {mean is weighted by time, not by sample count} -body {
    # trapezoids: 1*1 + 0.5*2 + 2.5*3 = 9.5 over 4; the mean of the samples would be 2
    near [empas::cycle::mean {0 1 1.5 4} {1 1 3 3} 0 4] 2.375 1e-12
} -result 1

test cycle-6.3 {mean over one sawtooth cycle} -body {
    # the ramp to 0.98 P and its fall: 0.5*m*(0.98P)^2/P + 0.5*m*0.98P*0.02P/P
    lassign [saw 40.0 0.0] T I C
    set want [expr {0.5 * 40.0 * 0.98e-6 * (0.98 + 0.02)}]
    near [empas::cycle::mean $T $I 1.3e-6 2.3e-6] $want 1e-6
} -result 1

test cycle-6.4 {mean over an empty or reversed span fails} -body {
    list [catch {empas::cycle::mean {0 1 2} {0 1 2} 1 1}] [catch {empas::cycle::mean {0 1 2} {0 1 2} 1.5 0.5} m] $m
} -match glob -result {1 1 {*span is empty*}}

test cycle-6.5 {mean over a span outside the data fails} -body {
    list [catch {empas::cycle::mean {0 1 2} {0 1 2} -0.5 1} m1] $m1 \
        [catch {empas::cycle::mean {0 1 2} {0 1 2} 1 2.5}]
} -match glob -result {1 {*outside the data*} 1}

test cycle-6.6 {at: linear interpolation between samples, integer input too} -body {
    list [empas::cycle::at {0 1 3} {0 10 30} 2.0] [empas::cycle::at {0 1 3} {0 10 30} 2]
} -result {20.0 20.0}

cleanupTests
