# EMPAS wake bench: the slope after enable, and the clamp's start-up.
#
# Reads every $SIGNOFF_DIR/wake_slope_*.dat (time islope clk en hold) and every
# $SIGNOFF_DIR/wake_start_*.dat (time i1 ev); at least one of each.
#   err_pct       worst slope error, in % of the final slope, of any whole cycle that ends
#                 after EN + 5 us, against the last whole cycle (worst over the files)
#   startup_us    time from the event (EN rising, or a VOUT step) until I1 stays within 2% of
#                 its final value, the mean over the last 10% of the file (worst over the files)
#   release_us    time from EN rising to HOLD falling (the latest over the slope files)
#   release_edge  the rising CLK edge after EN, counted from 1, at or before which HOLD falls
#                 (that of the latest release)
#   wake_peak_pct the largest ISLOPE from EN rising to the end of the first judged cycle, in %
#                 of the settled peak, the last whole cycle's ramp end (worst over the files)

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

# slope PATH: a dict of the slope file PATH's figures:
#   err      the worst 100*|slope - final|/|final| over the whole cycles that end after
#            EN + 5 us, final being the slope of the last whole cycle; at least 3 such cycles
#   release  the time (s) from EN rising to HOLD's first fall after it; HOLD must be high
#            when EN rises
#   edge     the number of rising CLK edges after EN up to HOLD's fall
#   peak     100 * the largest ISLOPE from EN rising to the end of the first judged cycle /
#            the last whole cycle's ramp end (empas::cycle::rampend), which must be above zero
proc empas::wake::slope {path} {
    variable after_en
    set name [file tail $path]
    lassign [empas::post::columns $path islope clk en hold] T I clk en hold
    set ten [lindex [empas::cycle::rising $T $en [empas::cycle::midpoint $en]] 0]
    if {$ten eq ""} {
        error "EN never rises"
    }
    set hmid [empas::cycle::midpoint $hold]
    if {[tcl::mathfunc::max {*}$hold] - [tcl::mathfunc::min {*}$hold] <= 0} {
        error "HOLD never moves"
    }
    if {[empas::cycle::at $T $hold $ten] < $hmid} {
        error "HOLD is low when EN rises at [format %.4g [expr {$ten * 1e6}]] us"
    }
    set trel ""
    foreach t [falling $T $hold $hmid] {
        if {$t > $ten} {
            set trel $t
            break
        }
    }
    if {$trel eq ""} {
        error "HOLD never falls after EN"
    }
    set edges [empas::cycle::rising $T $clk [empas::cycle::midpoint $clk]]
    set nrel 0
    foreach e $edges {
        if {$e > $ten && $e <= $trel} {
            incr nrel
        }
    }
    set cycles [empas::cycle::cycles $edges [lindex $T 0] [lindex $T end]]
    set judged {}
    foreach c $cycles {
        if {[lindex $c 1] > $ten + $after_en} {
            lappend judged $c
        }
    }
    if {[llength $judged] < 3} {
        error "[llength $judged] whole cycles end after EN + 5 us, fewer than 3"
    }
    lassign [lindex $judged end] l0 l1
    set final [empas::cycle::slope $T $I $l0 [expr {$l1 - $l0}]]
    if {$final == 0} {
        error "the last cycle's slope is zero"
    }
    set worst 0.0
    foreach c $judged {
        lassign $c c0 c1
        set s [empas::cycle::slope $T $I $c0 [expr {$c1 - $c0}]]
        set worst [expr {max($worst, 100.0 * abs($s - $final) / abs($final))}]
    }
    set settled [empas::cycle::rampend $T $I $l0 $l1]
    if {$settled <= 0} {
        error "the last cycle's ramp end, $settled, is not above zero"
    }
    lassign [empas::cycle::window $T $I $ten [lindex $judged 0 1]] ts ys
    set ipk [tcl::mathfunc::max {*}$ys]
    set tpk [lindex $ts [lsearch -exact -real $ys $ipk]]
    set peak [expr {100.0 * $ipk / $settled}]
    empas::post::log wake_slope $name en_us [format %.4g [expr {$ten * 1e6}]] \
        release_at_us [format %.6g [expr {$trel * 1e6}]] release_edge $nrel \
        cycles [llength $judged] final_ua_per_us [format %.6g $final] \
        settled_peak_ua [format %.6g [expr {$settled * 1e6}]] \
        err_pct [format %.4g $worst] wake_peak_pct [format %.4g $peak] \
        wake_peak_at_us [format %.6g [expr {$tpk * 1e6}]]
    return [dict create err $worst release [expr {$trel - $ten}] edge $nrel peak $peak]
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
    set release ""
    foreach path [empas::post::files wake_slope_*.dat] {
        if {[catch {empas::wake::slope $path} r]} {
            error "[file tail $path]: $r"
        }
        lappend errs [dict get $r err]
        lappend peaks [dict get $r peak]
        if {$release eq "" || [dict get $r release] > [dict get $release release]} {
            set release $r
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
}
