# EMPAS measurements: least-squares straight line.

namespace eval empas::fit {}

# line XS YS: the least-squares line y = slope*x + intercept through the points, as
# {slope intercept}. Sums are taken about the means, which keeps microsecond times and
# microampere currents exact to double precision. At least 3 points, equal lengths, and x
# not all equal.
proc empas::fit::line {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "fit: $n x values for [llength $ys] y values"
    }
    if {$n < 3} {
        error "fit: $n points, fewer than 3"
    }
    set xmin [lindex $xs 0]
    set xmax $xmin
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        if {$x < $xmin} {set xmin $x}
        if {$x > $xmax} {set xmax $x}
    }
    if {$xmax == $xmin} {
        error "fit: zero spread of x (all x = $xmin)"
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mx}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# maxdev XS YS: the largest distance |y - (slope*x + intercept)| of a point from the
# least-squares line through all of them (always >= 0).
proc empas::fit::maxdev {xs ys} {
    lassign [line $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set d [expr {abs($y - ($slope * $x + $intercept))}]
        if {$d > $worst} {set worst $d}
    }
    return $worst
}

# timeline TS YS: the least-squares line y = slope*t + intercept through the signal that runs
# straight between the samples (TS, YS), weighted by time over [first, last sample]: the line
# that minimises the integral of (y(t) - line(t))^2 dt, as {slope intercept}. Unlike line, the
# result does not depend on where a simulator happened to place its samples: a stretch sampled
# densely (an edge elsewhere in the circuit) weighs no more than an equal stretch sampled
# sparsely. Times never decrease; at least 2 samples and a span above zero.
proc empas::fit::timeline {ts ys} {
    set n [llength $ts]
    if {$n != [llength $ys]} {
        error "fit: $n times for [llength $ys] values"
    }
    if {$n < 2} {
        error "fit: $n samples, fewer than 2"
    }
    set t0 [lindex $ts 0]
    set t1 [lindex $ts end]
    if {$t1 <= $t0} {
        error "fit: zero span of time (all t = $t0)"
    }
    # integrals over the span of 1, u, u^2, y and u*y, with u = t - the span's middle
    set tm [expr {0.5 * ($t0 + $t1)}]
    set s0 0.0; set s1 0.0; set s2 0.0; set sy 0.0; set suy 0.0
    set up [expr {$t0 - $tm}]
    set yp [lindex $ys 0]
    foreach t [lrange $ts 1 end] y [lrange $ys 1 end] {
        set u [expr {$t - $tm}]
        set h [expr {$u - $up}]
        if {$h < 0} {
            error "fit: time runs backwards at $t"
        }
        set s0 [expr {$s0 + $h}]
        set s1 [expr {$s1 + ($u * $u - $up * $up) / 2.0}]
        set s2 [expr {$s2 + ($u * $u * $u - $up * $up * $up) / 3.0}]
        set sy [expr {$sy + $h * ($yp + $y) / 2.0}]
        set suy [expr {$suy + $h * ($up * (2 * $yp + $y) + $u * ($yp + 2 * $y)) / 6.0}]
        set up $u
        set yp $y
    }
    set det [expr {$s2 * $s0 - $s1 * $s1}]
    set slope [expr {($suy * $s0 - $s1 * $sy) / $det}]
    set c [expr {($sy - $slope * $s1) / $s0}]
    return [list $slope [expr {$c - $slope * $tm}]]
}

# timemaxdev TS YS: the largest distance |y - line(t)| of a sample from the time-weighted
# least-squares line (timeline) through the signal (always >= 0).
proc empas::fit::timemaxdev {ts ys} {
    lassign [timeline $ts $ys] slope intercept
    set worst 0.0
    foreach t $ts y $ys {
        set d [expr {abs($y - ($slope * $t + $intercept))}]
        if {$d > $worst} {set worst $d}
    }
    return $worst
}
