# EMPAS measurements: clock cycles of a transient and what is measured over them.
#
# T is a time axis (s) that never decreases, as a transient writes it (check_time says so);
# Y and V are sampled on it. A cycle runs from one rising clock edge to the next.

package require Tcl 8.6
source [file join [file dirname [info script]] fit.tcl]

namespace eval empas::cycle {}

# check_time T: T as a time axis: at least 2 samples, never decreasing. Returns T.
proc empas::cycle::check_time {T} {
    if {[llength $T] < 2} {
        error "cycle: time axis of [llength $T] samples"
    }
    set tp [lindex $T 0]
    foreach t [lrange $T 1 end] {
        if {$t < $tp} {
            error "cycle: time runs backwards at $t s (after $tp s)"
        }
        set tp $t
    }
    return $T
}

# midpoint V: halfway between the smallest and largest value of V (a logic threshold).
proc empas::cycle::midpoint {V} {
    return [expr {0.5 * ([tcl::mathfunc::min {*}$V] + [tcl::mathfunc::max {*}$V])}]
}

# rising T V THR: the times at which V rises through THR (from below THR to THR or above),
# each interpolated linearly between the two samples around it.
proc empas::cycle::rising {T V THR} {
    if {[llength $T] != [llength $V]} {
        error "cycle: [llength $T] times for [llength $V] values"
    }
    set edges {}
    set tp [lindex $T 0]
    set vp [lindex $V 0]
    foreach t [lrange $T 1 end] v [lrange $V 1 end] {
        if {$vp < $THR && $v >= $THR} {
            lappend edges [expr {$tp + ($THR - $vp) * ($t - $tp) / double($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    return $edges
}

# cycles EDGES T0 T1: the whole cycles {start end} between consecutive edges that lie inside
# [T0, T1], in time order.
proc empas::cycle::cycles {edges T0 T1} {
    set out {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$a >= $T0 && $b <= $T1} {
            lappend out [list $a $b]
        }
    }
    return $out
}

# first T t: the first index i with T(i) >= t (the length of T if none).
proc empas::cycle::first {T t} {
    set j [lsearch -sorted -real -bisect $T $t]
    if {$j >= 0 && [lindex $T $j] == $t} {
        while {$j > 0 && [lindex $T $j-1] == $t} {
            incr j -1
        }
        return $j
    }
    return [expr {$j + 1}]
}

# window T Y T0 T1: the samples {tsub ysub} with T0 <= t <= T1; at least 10 of them.
proc empas::cycle::window {T Y T0 T1} {
    if {[llength $T] != [llength $Y]} {
        error "cycle: [llength $T] times for [llength $Y] values"
    }
    if {$T1 < $T0} {
        error "cycle: window \[$T0, $T1\] ends before it starts"
    }
    set i0 [first $T $T0]
    set i1 [lsearch -sorted -real -bisect $T $T1]
    set n [expr {$i1 - $i0 + 1}]
    if {$n < 10} {
        error "cycle: window \[$T0, $T1\] s holds [expr {max($n, 0)}] samples, fewer than 10"
    }
    return [list [lrange $T $i0 $i1] [lrange $Y $i0 $i1]]
}

# at T Y t: Y at time t, interpolated linearly; t must lie inside T.
proc empas::cycle::at {T Y t} {
    if {$t < [lindex $T 0] || $t > [lindex $T end]} {
        error "cycle: $t s is outside the data, \[[lindex $T 0], [lindex $T end]\] s"
    }
    set j [lsearch -sorted -real -bisect $T $t]
    set tj [lindex $T $j]
    if {$tj == $t} {
        return [lindex $Y $j]
    }
    set tk [lindex $T $j+1]
    set yj [lindex $Y $j]
    return [expr {$yj + ([lindex $Y $j+1] - $yj) * ($t - $tj) / double($tk - $tj)}]
}

# span T Y T0 T1: the samples of Y over [T0, T1] (window: at least 10 inside) with Y
# interpolated at T0 and T1 added at the ends, so that the signal covers the span exactly.
proc empas::cycle::span {T Y T0 T1} {
    lassign [window $T $Y $T0 $T1] ts ys
    if {[lindex $ts 0] > $T0} {
        set ts [linsert $ts 0 $T0]
        set ys [linsert $ys 0 [at $T $Y $T0]]
    }
    if {[lindex $ts end] < $T1} {
        lappend ts $T1
        lappend ys [at $T $Y $T1]
    }
    return [list $ts $ys]
}

# slope T Y T0 PERIOD: the least-squares slope of Y (units per s) over the middle 80% of the
# cycle that starts at T0, [T0 + 0.1*PERIOD, T0 + 0.9*PERIOD], weighted by time
# (empas::fit::timeline), not by the simulator's samples.
proc empas::cycle::slope {T Y T0 PERIOD} {
    if {$PERIOD <= 0} {
        error "cycle: period $PERIOD s is not positive"
    }
    lassign [span $T $Y [expr {$T0 + 0.1 * $PERIOD}] [expr {$T0 + 0.9 * $PERIOD}]] ts ys
    return [lindex [empas::fit::timeline $ts $ys] 0]
}

# tlin T Y T0 PERIOD: the ramp's distance from a straight line in time, in % of its peak:
# 100 * (largest |Y - least-squares line| over [T0 + 0.1*PERIOD, T0 + 0.9*PERIOD]) / (the
# ramp's end, rampend over the cycle [T0, T0 + PERIOD]), the line weighted by time
# (empas::fit::timeline). The end must be above zero.
proc empas::cycle::tlin {T Y T0 PERIOD} {
    if {$PERIOD <= 0} {
        error "cycle: period $PERIOD s is not positive"
    }
    lassign [span $T $Y [expr {$T0 + 0.1 * $PERIOD}] [expr {$T0 + 0.9 * $PERIOD}]] ts ys
    set dev [empas::fit::timemaxdev $ts $ys]
    set pk [rampend $T $Y $T0 [expr {$T0 + $PERIOD}]]
    if {$pk <= 0} {
        error "cycle: ramp end $pk of the cycle at $T0 s is not above zero"
    }
    return [expr {100.0 * $dev / $pk}]
}

# rampend T Y T0 T1: the ramp's peak read before the reset, for the cycle from the clock edge
# T0 to the next edge T1: the largest sample of Y over the cycle's last 10%, [T1 - 0.1*(T1 -
# T0), T1]. The reset and whatever it kicks come after an edge, so they fall in the first part
# of the next cycle and not here.
proc empas::cycle::rampend {T Y T0 T1} {
    if {$T1 <= $T0} {
        error "cycle: cycle \[$T0, $T1\] s ends before it starts"
    }
    return [peak $T $Y [expr {$T1 - 0.1 * ($T1 - $T0)}] $T1]
}

# peak T Y T0 T1: the largest sample of Y with T0 <= t <= T1.
proc empas::cycle::peak {T Y T0 T1} {
    lassign [window $T $Y $T0 $T1] ts ys
    return [tcl::mathfunc::max {*}$ys]
}

# mean T Y T0 T1: the time-weighted mean of Y over [T0, T1], by trapezoids between the
# samples, with Y interpolated at both ends. T0 < T1, both inside the data.
proc empas::cycle::mean {T Y T0 T1} {
    if {[llength $T] != [llength $Y]} {
        error "cycle: [llength $T] times for [llength $Y] values"
    }
    if {$T1 <= $T0} {
        error "cycle: mean over \[$T0, $T1\] s: the span is empty"
    }
    set tp $T0
    set yp [at $T $Y $T0]
    set yend [at $T $Y $T1]
    set area 0.0
    set i [first $T $T0]
    set n [llength $T]
    for {} {$i < $n} {incr i} {
        set t [lindex $T $i]
        if {$t >= $T1} break
        if {$t > $T0} {
            set y [lindex $Y $i]
            set area [expr {$area + 0.5 * ($t - $tp) * ($y + $yp)}]
            set tp $t
            set yp $y
        }
    }
    set area [expr {$area + 0.5 * ($T1 - $tp) * ($yend + $yp)}]
    return [expr {$area / ($T1 - $T0)}]
}
