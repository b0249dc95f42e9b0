# EMPAS clampstart bench: the self-biased clamp's start.
#
# Reads every $SIGNOFF_DIR/clampstart_ic_*.dat and clampstart_pd_*.dat (time i1v ev); at least
# one of each. i1v is I1 times R0, the voltage across the clamp's R0; the event is ev's last
# crossing of its midpoint (in the ic files the release of the loop's nodes, in the pd files
# EN's last rise).
#   start_us     the worst, over the ic files, of the time from the event until i1v stays
#                within 2% of its final value (the mean over the last 10% of the file, over which
#                i1v must stay inside that band: a start still moving there fails); a file
#                whose final i1v is below on_v (the clamp still off at its end) counts as the
#                time from the event to the file's end
#   short_pd_us  the same over the pd files, whose final i1v must be above on_v

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::clampstart {
    variable tol 0.02      ;# the band, relative to the final value
    variable on_v 0.02     ;# I1 R0 above which the clamp is on (VOUT - VIN = 0.2 V gives ~66 mV)
}

# final T Y: the time-mean of Y over the last 10% of T's span.
proc empas::clampstart::final {T Y} {
    set t1 [lindex $T end]
    set tf [expr {$t1 - 0.1 * ($t1 - [lindex $T 0])}]
    return [empas::cycle::mean $T $Y $tf $t1]
}

# event T EV: the time of EV's last crossing of its midpoint, in either direction; an error if
# EV never moves, never crosses, or crosses only in the last 10% of the file.
proc empas::clampstart::event {T EV} {
    if {[tcl::mathfunc::max {*}$EV] - [tcl::mathfunc::min {*}$EV] <= 0} {
        error "the event signal ev never moves"
    }
    set mid [empas::cycle::midpoint $EV]
    set neg {}
    foreach v $EV {
        lappend neg [expr {-$v}]
    }
    set ts [lsort -real [concat [empas::cycle::rising $T $EV $mid] \
        [empas::cycle::rising $T $neg [expr {-$mid}]]]]
    if {![llength $ts]} {
        error "the event signal ev never crosses its midpoint"
    }
    set tev [lindex $ts end]
    set t1 [lindex $T end]
    if {$tev >= $t1 - 0.1 * ($t1 - [lindex $T 0])} {
        error "the event at [format %.4g [expr {$tev * 1e6}]] us falls in the last 10% of the file"
    }
    return $tev
}

# start PATH OFF_OK: the time (s) from the event until i1v stays within the band about its
# final value. A final value below on_v is an error, or with OFF_OK the time from the event
# to the file's end (the clamp did not start).
proc empas::clampstart::start {path off_ok} {
    variable tol
    variable on_v
    lassign [empas::post::columns $path i1v ev] T v ev
    set tev [event $T $ev]
    set fin [final $T $v]
    if {$fin < $on_v} {
        if {!$off_ok} {
            error "the clamp is off at the end (I1 R0 = $fin V)"
        }
        set ts [expr {[lindex $T end] - $tev}]
        empas::post::log clampstart [file tail $path] event_us [format %.4g [expr {$tev * 1e6}]] \
            final_v [format %.6g $fin] off_at_end start_us [format %.4g [expr {$ts * 1e6}]]
        return $ts
    }
    set t1 [lindex $T end]
    set tf [expr {$t1 - 0.1 * ($t1 - [lindex $T 0])}]
    foreach t $T y $v {
        if {$t >= $tf && abs($y - $fin) > $tol * abs($fin)} {
            error "not settled: i1v is [format %.6g $y] V at [format %.4g [expr {$t * 1e6}]] us, outside $fin V +- [expr {100 * $tol}]% in the last 10% of the file"
        }
    }
    set ts [empas::settle::time $T $v $tev $fin $tol]
    empas::post::log clampstart [file tail $path] event_us [format %.4g [expr {$tev * 1e6}]] \
        final_v [format %.6g $fin] start_us [format %.4g [expr {$ts * 1e6}]]
    return $ts
}

empas::post::run post_clampstart {
    set ic {}
    foreach path [empas::post::files clampstart_ic_*.dat] {
        if {[catch {empas::clampstart::start $path 1} r]} {
            error "[file tail $path]: $r"
        }
        lappend ic $r
    }
    set pd {}
    foreach path [empas::post::files clampstart_pd_*.dat] {
        if {[catch {empas::clampstart::start $path 0} r]} {
            error "[file tail $path]: $r"
        }
        lappend pd $r
    }
    empas::post::figure start_us [expr {[tcl::mathfunc::max {*}$ic] * 1e6}]
    empas::post::figure short_pd_us [expr {[tcl::mathfunc::max {*}$pd] * 1e6}]
}
