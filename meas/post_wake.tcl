# EMPAS wake bench: the slope after enable, and the clamp's start-up.
#
# Reads every $SIGNOFF_DIR/wake_slope_*.dat (time islope clk en hold) and every
# $SIGNOFF_DIR/wake_start_*.dat (time i1 ev); at least one of each. A slope file may hold more
# than one wake: each rise of EN starts one, which runs to EN's next fall (a power-down) or to the
# end of the file, and each wake is judged on its own cycles.
#   err_pct       worst slope error, in % of the wake's final slope, of any whole cycle of a wake
#                 that ends after its EN + 5 us, against the wake's last whole cycle (worst over
#                 the wakes and the files)
#   startup_us    time from the event (EN rising, or a VOUT step) until I1 stays within 2% of
#                 its final value, the mean over the last 10% of the file (worst over the files)
#   release_us    time from EN rising to HOLD falling (the latest over the wakes and the files)
#   release_edge  the rising CLK edge after EN, counted from 1, at or before which HOLD falls
#                 (that of the latest release)
#   wake_peak_pct the largest ISLOPE from EN rising to the end of the wake's first judged cycle,
#                 in % of the wake's settled peak, the largest ISLOPE of its last whole cycle
#                 (worst over the wakes and the files): above 100 when the wake-up shows more than
#                 a settled cycle does
#   wake_peak_end_pct  the same largest ISLOPE in % of the last whole cycle's ramp end, read
#                 before the reset (empas::cycle::rampend): a settled cycle's own glitch at the
#                 clock edge, 2 to 20% above its ramp end, keeps this one above 100

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::wake {
    variable after_en 5e-6   ;# cycles ending later than this after EN are judged
    variable tol 0.02        ;# start-up band, relative to the final I1
}

# falling T V THR: the times at which V falls through THR (from above THR to THR or below),
# each interpolated linearly between the two samples around it.
proc empas::wake::falling {T V THR} {
    set neg {}
    foreach v $V {
        lappend neg [expr {-$v}]
    }
    return [empas::cycle::rising $T $neg [expr {-$THR}]]
}

# slope PATH: the wakes of the slope file PATH, a list of dicts, one for each rise of EN. A wake
# runs from EN rising to EN's next fall (a power-down), or to the end of the file:
#   err      the worst 100*|slope - final|/|final| over the whole cycles of the wake that end
#            after EN + 5 us, final being the slope of the wake's last whole cycle; at least 3
#            such cycles
#   release  the time (s) from EN rising to HOLD's first fall after it, inside the wake; HOLD
#            must be high when EN rises
#   edge     the number of rising CLK edges after EN up to HOLD's fall
#   peak     100 * the largest ISLOPE from EN rising to the end of the first judged cycle /
#            the largest ISLOPE of the wake's last whole cycle
#   peak_end the same / the last whole cycle's ramp end (empas::cycle::rampend), which must be
#            above zero
proc empas::wake::slope {path} {
    variable after_en
    set name [file tail $path]
    lassign [empas::post::columns $path islope clk en hold] T I clk en hold
    set emid [empas::cycle::midpoint $en]
    set rises [empas::cycle::rising $T $en $emid]
    if {![llength $rises]} {
        error "EN never rises"
    }
    set falls [falling $T $en $emid]
    set hmid [empas::cycle::midpoint $hold]
    if {[tcl::mathfunc::max {*}$hold] - [tcl::mathfunc::min {*}$hold] <= 0} {
        error "HOLD never moves"
    }
    set hfalls [falling $T $hold $hmid]
    set edges [empas::cycle::rising $T $clk [empas::cycle::midpoint $clk]]
    set cycles [empas::cycle::cycles $edges [lindex $T 0] [lindex $T end]]
    set wakes {}
    set k 0
    foreach ten $rises {
        incr k
        set at "wake $k (EN at [format %.4g [expr {$ten * 1e6}]] us)"
        set tend [lindex $T end]
        foreach t $falls {
            if {$t > $ten} {
                set tend $t
                break
            }
        }
        if {[empas::cycle::at $T $hold $ten] < $hmid} {
            error "$at: HOLD is low when EN rises"
        }
        set trel ""
        foreach t $hfalls {
            if {$t > $ten && $t <= $tend} {
                set trel $t
                break
            }
        }
        if {$trel eq ""} {
            error "$at: HOLD never falls after EN"
        }
        set nrel 0
        foreach e $edges {
            if {$e > $ten && $e <= $trel} {
                incr nrel
            }
        }
        set judged {}
        foreach c $cycles {
            if {[lindex $c 1] > $ten + $after_en && [lindex $c 1] <= $tend} {
                lappend judged $c
            }
        }
        if {[llength $judged] < 3} {
            error "$at: [llength $judged] whole cycles end after EN + 5 us, fewer than 3"
        }
        lassign [lindex $judged end] l0 l1
        set final [empas::cycle::slope $T $I $l0 [expr {$l1 - $l0}]]
        if {$final == 0} {
            error "$at: the last cycle's slope is zero"
        }
        set worst 0.0
        foreach c $judged {
            lassign $c c0 c1
            set s [empas::cycle::slope $T $I $c0 [expr {$c1 - $c0}]]
            set worst [expr {max($worst, 100.0 * abs($s - $final) / abs($final))}]
        }
        set send [empas::cycle::rampend $T $I $l0 $l1]
        if {$send <= 0} {
            error "$at: the last cycle's ramp end, $send, is not above zero"
        }
        set settled [empas::cycle::peak $T $I $l0 $l1]
        lassign [empas::cycle::window $T $I $ten [lindex $judged 0 1]] ts ys
        set ipk [tcl::mathfunc::max {*}$ys]
        set tpk [lindex $ts [lsearch -exact -real $ys $ipk]]
        set peak [expr {100.0 * $ipk / $settled}]
        set peak_end [expr {100.0 * $ipk / $send}]
        empas::post::log wake_slope $name wake $k en_us [format %.4g [expr {$ten * 1e6}]] \
            release_at_us [format %.6g [expr {$trel * 1e6}]] release_edge $nrel \
            cycles [llength $judged] final_ua_per_us [format %.6g $final] \
            settled_peak_ua [format %.6g [expr {$settled * 1e6}]] \
            settled_end_ua [format %.6g [expr {$send * 1e6}]] \
            err_pct [format %.4g $worst] wake_peak_pct [format %.4g $peak] \
            wake_peak_end_pct [format %.4g $peak_end] \
            wake_peak_at_us [format %.6g [expr {$tpk * 1e6}]]
        lappend wakes [dict create err $worst release [expr {$trel - $ten}] edge $nrel \
            peak $peak peak_end $peak_end]
    }
    return $wakes
}

# startup PATH: the time (s) from the event until I1 stays within 2% of its final value.
# The event is the first time EV departs from its first sample by more than 1% of its range;
# the final value is the time-mean of I1 over the last 10% of the file's time.
proc empas::wake::startup {path} {
    variable tol
    set name [file tail $path]
    lassign [empas::post::columns $path i1 ev] T i1 ev
    set range [expr {[tcl::mathfunc::max {*}$ev] - [tcl::mathfunc::min {*}$ev]}]
    if {$range <= 0} {
        error "the event signal ev never moves"
    }
    set ev0 [lindex $ev 0]
    set band [expr {0.01 * $range}]
    set tev ""
    set tp [lindex $T 0]
    set dp 0.0
    foreach t $T e $ev {
        set d [expr {abs($e - $ev0)}]
        if {$d > $band} {
            set tev [expr {$tp + ($band - $dp) * ($t - $tp) / double($d - $dp)}]
            break
        }
        set tp $t
        set dp $d
    }
    set t0 [lindex $T 0]
    set t1 [lindex $T end]
    set tf [expr {$t1 - 0.1 * ($t1 - $t0)}]
    if {$tev >= $tf} {
        error "the event at [expr {$tev * 1e6}] us falls in the last 10% of the file"
    }
    set final [empas::cycle::mean $T $i1 $tf $t1]
    set ts [empas::settle::time $T $i1 $tev $final $tol]
    empas::post::log wake_start $name event_us [format %.4g [expr {$tev * 1e6}]] \
        final [format %.6g $final] startup_us [format %.4g [expr {$ts * 1e6}]]
    return $ts
}

empas::post::run post_wake {
    set errs {}
    set peaks {}
    set peaks_end {}
    set release ""
    foreach path [empas::post::files wake_slope_*.dat] {
        if {[catch {empas::wake::slope $path} wakes]} {
            error "[file tail $path]: $wakes"
        }
        foreach r $wakes {
            lappend errs [dict get $r err]
            lappend peaks [dict get $r peak]
            lappend peaks_end [dict get $r peak_end]
            if {$release eq "" || [dict get $r release] > [dict get $release release]} {
                set release $r
            }
        }
    }
    set starts {}
    foreach path [empas::post::files wake_start_*.dat] {
        if {[catch {empas::wake::startup $path} r]} {
            error "[file tail $path]: $r"
        }
        lappend starts $r
    }
    empas::post::figure err_pct [tcl::mathfunc::max {*}$errs]
    empas::post::figure startup_us [expr {[tcl::mathfunc::max {*}$starts] * 1e6}]
    empas::post::figure release_us [expr {[dict get $release release] * 1e6}]
    empas::post::figure release_edge [dict get $release edge]
    empas::post::figure wake_peak_pct [tcl::mathfunc::max {*}$peaks]
    empas::post::figure wake_peak_end_pct [tcl::mathfunc::max {*}$peaks_end]
}
