# EMPAS wake bench: the slope after enable, and the clamp's start-up.
#
# Reads every $SIGNOFF_DIR/wake_slope_*.dat (time islope clk en) and every
# $SIGNOFF_DIR/wake_start_*.dat (time i1 ev); at least one of each.
#   err_pct     worst slope error, in % of the final slope, of any whole cycle that ends
#               after EN + 5 us, against the last whole cycle (worst over the files)
#   startup_us  time from the event (EN rising, or a VOUT step) until I1 stays within 2% of
#               its final value, the mean over the last 10% of the file (worst over the files)

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::wake {
    variable after_en 5e-6   ;# cycles ending later than this after EN are judged
    variable tol 0.02        ;# start-up band, relative to the final I1
}

# slope_err PATH: the worst 100*|slope - final|/|final| over the whole cycles that end after
# EN + 5 us, final being the slope of the last whole cycle; at least 3 such cycles.
proc empas::wake::slope_err {path} {
    variable after_en
    set name [file tail $path]
    lassign [empas::post::columns $path islope clk en] T I clk en
    set ten [lindex [empas::cycle::rising $T $en [empas::cycle::midpoint $en]] 0]
    if {$ten eq ""} {
        error "EN never rises"
    }
    set edges [empas::cycle::rising $T $clk [empas::cycle::midpoint $clk]]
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
    empas::post::log wake_slope $name en_us [format %.4g [expr {$ten * 1e6}]] \
        cycles [llength $judged] final_ua_per_us [format %.6g $final] \
        err_pct [format %.4g $worst]
    return $worst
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
    foreach path [empas::post::files wake_slope_*.dat] {
        if {[catch {empas::wake::slope_err $path} r]} {
            error "[file tail $path]: $r"
        }
        lappend errs $r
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
}
