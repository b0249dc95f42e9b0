# EMPAS stopclk bench: ISLOPE while the clock is stopped, and the first cycle after it restarts.
#
# Reads $SIGNOFF_DIR/stopclk.dat (time islope clk). The clock's period P is the median of the
# intervals between its rising edges; a stop is an interval between two rising edges A and B
# longer than 1.5 P (held low or held high alike). For each stop:
#   the settled cycle is the whole cycle that ends at A, its length within 10% of P;
#   the first cycle after it is the whole cycle from B to the next rising edge C, its length
#   within 10% of P.
# Figures (worst over the stops; at least one stop):
#   stop_peak_pct    100 * the largest ISLOPE from the first missing edge (A + P) to C / the
#                    settled cycle's ramp end (empas::cycle::rampend), which must be above zero
#   restart_err_pct  100 * |slope of the first cycle - slope of the settled cycle| / |slope of the
#                    settled cycle|, slopes over 10 to 90% of each cycle (empas::cycle::slope)

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::stopclk {
    variable gap 1.5    ;# an interval longer than this many periods is a stop
    variable tol 0.1    ;# a whole cycle's length within this share of the period
}

# median LIST: the median of a non-empty list of numbers.
proc empas::stopclk::median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    if {!$n} {
        error "no value to take the median of"
    }
    if {$n % 2} {
        return [lindex $s [expr {$n / 2}]]
    }
    return [expr {0.5 * ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]])}]
}

# stops T I CLK: a list of dicts, one a stop, with the keys
#   a, b, c   the edges A, B, C (s)
#   peak      stop_peak_pct of this stop
#   err       restart_err_pct of this stop
#   settled   the settled cycle's ramp end, s0 and s1 the two slopes (A/s)
proc empas::stopclk::stops {T I clk} {
    variable gap
    variable tol
    if {[tcl::mathfunc::max {*}$clk] - [tcl::mathfunc::min {*}$clk] <= 0} {
        error "the clock never moves"
    }
    set edges [empas::cycle::rising $T $clk [empas::cycle::midpoint $clk]]
    if {[llength $edges] < 4} {
        error "[llength $edges] rising clock edges, fewer than 4"
    }
    set spans {}
    foreach e0 [lrange $edges 0 end-1] e1 [lrange $edges 1 end] {
        lappend spans [expr {$e1 - $e0}]
    }
    set P [median $spans]
    set out {}
    set n [llength $edges]
    for {set k 1} {$k < $n - 1} {incr k} {
        set a [lindex $edges $k]
        set b [lindex $edges $k+1]
        if {$b - $a <= $gap * $P} {
            continue
        }
        set a0 [lindex $edges $k-1]
        if {$k + 2 >= $n} {
            error "no whole cycle after the restart at [format %.6g [expr {$b * 1e6}]] us"
        }
        set c [lindex $edges $k+2]
        foreach {name t0 t1} [list "the cycle before the stop" $a0 $a \
                "the first cycle after the restart" $b $c] {
            if {abs(($t1 - $t0) - $P) > $tol * $P} {
                error "$name, [format %.6g [expr {$t0 * 1e6}]] to\
                    [format %.6g [expr {$t1 * 1e6}]] us, is not one period\
                    ([format %.6g [expr {$P * 1e6}]] us)"
            }
        }
        set settled [empas::cycle::rampend $T $I $a0 $a]
        if {$settled <= 0} {
            error "the settled cycle's ramp end, $settled, is not above zero"
        }
        set s0 [empas::cycle::slope $T $I $a0 [expr {$a - $a0}]]
        if {$s0 == 0} {
            error "the settled cycle's slope is zero"
        }
        set s1 [empas::cycle::slope $T $I $b [expr {$c - $b}]]
        set ipk [empas::cycle::peak $T $I [expr {$a + $P}] $c]
        set peak [expr {100.0 * $ipk / $settled}]
        set err [expr {100.0 * abs($s1 - $s0) / abs($s0)}]
        empas::post::log stop from_us [format %.6g [expr {$a * 1e6}]] \
            restart_us [format %.6g [expr {$b * 1e6}]] \
            settled_peak_ua [format %.6g [expr {$settled * 1e6}]] \
            largest_ua [format %.6g [expr {$ipk * 1e6}]] peak_pct [format %.4g $peak] \
            settled_slope_ua_per_us [format %.6g $s0] first_slope_ua_per_us [format %.6g $s1] \
            err_pct [format %.4g $err]
        lappend out [dict create a $a b $b c $c peak $peak err $err settled $settled \
            s0 $s0 s1 $s1]
    }
    if {![llength $out]} {
        error "the clock never stops: no interval between rising edges is longer than\
            $gap periods ([format %.6g [expr {$P * 1e6}]] us)"
    }
    return $out
}

empas::post::run post_stopclk {
    lassign [empas::post::columns [file join [empas::post::dir] stopclk.dat] islope clk] T I clk
    set peaks {}
    set errs {}
    foreach s [empas::stopclk::stops $T $I $clk] {
        lappend peaks [dict get $s peak]
        lappend errs [dict get $s err]
    }
    empas::post::figure stop_peak_pct [tcl::mathfunc::max {*}$peaks]
    empas::post::figure restart_err_pct [tcl::mathfunc::max {*}$errs]
}
