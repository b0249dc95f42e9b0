# EMPAS measurements: loop gain from an ac run, and its phase margin.
#
# A complex number is a list {re im}. The servo bench breaks the loop at one point and injects
# there twice, once a voltage and once a current; Tv and Ti are the two return ratios and
# Middlebrook's combination of them is the loop gain T, whatever the impedances on either side
# of the break: T = (Tv*Ti - 1) / (Tv + Ti + 2). T is defined for negative feedback, so that it
# is positive and real at DC, and the phase margin is 180 deg + phase(T) where |T| = 1.

namespace eval empas::ac {
    variable pi [expr {acos(-1.0)}]
}

# A finite double, or an error naming WHAT.
proc empas::ac::Finite {x what} {
    if {![string is double -strict $x] || [catch {expr {$x + 0.0}} y]
            || $y != $y || abs($y) > 1e300} {
        error "ac: $what is not a finite number ($x)"
    }
    return $y
}

# cadd A B: A + B.
proc empas::ac::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

# csub A B: A - B.
proc empas::ac::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

# cmul A B: A * B.
proc empas::ac::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# cdiv A B: A / B; B must not be zero.
proc empas::ac::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "ac: division by complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / double($d)}] [expr {($ai * $br - $ar * $bi) / double($d)}]]
}

# cabs A: |A|.
proc empas::ac::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# carg A: the phase of A in degrees, in (-180, 180].
proc empas::ac::carg {a} {
    variable pi
    lassign $a ar ai
    return [expr {atan2($ai, $ar) * 180.0 / $pi}]
}

# middlebrook TVRE TVIM TIRE TIIM: the loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2) at each
# frequency, from the voltage-injection ratio Tv and the current-injection ratio Ti, as two
# lists {re im}.
proc empas::ac::middlebrook {tvre tvim tire tiim} {
    set n [llength $tvre]
    if {[llength $tvim] != $n || [llength $tire] != $n || [llength $tiim] != $n} {
        error "ac: Tv and Ti lists of unequal length"
    }
    if {!$n} {
        error "ac: no points"
    }
    set re {}
    set im {}
    foreach a $tvre b $tvim c $tire d $tiim {
        set tv [list [Finite $a "Tv (re)"] [Finite $b "Tv (im)"]]
        set ti [list [Finite $c "Ti (re)"] [Finite $d "Ti (im)"]]
        set num [csub [cmul $tv $ti] {1.0 0.0}]
        set den [cadd [cadd $tv $ti] {2.0 0.0}]
        lassign [cdiv $num $den] r i
        lappend re $r
        lappend im $i
    }
    return [list $re $im]
}

# phase_margin F RE IM: the dict {pm_deg fc_hz} of the loop gain T = RE + j*IM sampled at the
# rising frequencies F: fc is the first frequency at which |T| falls through 1, interpolated in
# log|T| against log f; the phase, unwrapped from the lowest frequency, is interpolated
# against log f there, and pm = 180 + phase(T) in degrees. T must be above 1 and positive
# (phase within +-90 deg) at the lowest frequency, and must fall below 1 in the sweep.
proc empas::ac::phase_margin {F RE IM} {
    set n [llength $F]
    if {[llength $RE] != $n || [llength $IM] != $n} {
        error "ac: [llength $F] frequencies for [llength $RE] real and [llength $IM] imaginary parts"
    }
    if {$n < 2} {
        error "ac: $n points, fewer than 2"
    }
    set lf {}
    set lm {}
    set ph {}
    set fp 0.0
    foreach f $F r $RE i $IM {
        set f [Finite $f frequency]
        set r [Finite $r "Re T at $f Hz"]
        set i [Finite $i "Im T at $f Hz"]
        if {$f <= $fp} {
            error "ac: frequency $f Hz does not rise (after $fp Hz)"
        }
        set fp $f
        set m [cabs [list $r $i]]
        if {$m == 0} {
            error "ac: T is zero at $f Hz"
        }
        set p [carg [list $r $i]]
        if {[llength $ph]} {
            # unwrap: the step from the last point taken within +-180 deg
            set d [expr {$p - [lindex $ph end]}]
            set p [expr {[lindex $ph end] + $d - 360.0 * round($d / 360.0)}]
        }
        lappend lf [expr {log($f)}]
        lappend lm [expr {log($m)}]
        lappend ph $p
    }
    set f0 [lindex $F 0]
    if {[lindex $lm 0] < 0} {
        error "ac: |T| = [format %.4g [expr {exp([lindex $lm 0])}]] < 1 at the lowest frequency $f0 Hz: no crossover in the sweep"
    }
    set p0 [lindex $ph 0]
    if {abs($p0) >= 90.0} {
        error "ac: T is not positive at the lowest frequency $f0 Hz (phase [format %.1f $p0] deg, beyond +-90): wrong sign of the loop, or the sweep starts above the dominant pole"
    }
    for {set k 1} {$k < $n} {incr k} {
        set m0 [lindex $lm $k-1]
        set m1 [lindex $lm $k]
        if {$m0 >= 0 && $m1 < 0} {
            set x [expr {-$m0 / ($m1 - $m0)}]
            set l0 [lindex $lf $k-1]
            set p0 [lindex $ph $k-1]
            set fc [expr {exp($l0 + $x * ([lindex $lf $k] - $l0))}]
            set pc [expr {$p0 + $x * ([lindex $ph $k] - $p0)}]
            return [dict create pm_deg [expr {180.0 + $pc}] fc_hz $fc]
        }
    }
    error "ac: |T| never falls below 1 up to [lindex $F end] Hz"
}
