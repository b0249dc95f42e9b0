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
