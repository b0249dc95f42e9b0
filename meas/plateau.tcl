# EMPAS measurements: the plateaus of a transient whose VIN and VOUT are piecewise constant.
#
# A plateau is a run of samples in which VIN and VOUT each stay within TOL of their values at
# the run's end. Runs are taken from the end of the data backwards, so a ramp between two
# plateaus breaks up into short runs that hold no whole clock cycle: those are the ramps, and
# are left out. A run that holds some whole cycles but fewer than the minimum is an error.

source [file join [file dirname [info script]] cycle.tcl]

namespace eval empas::plateau {}

# runs VIN VOUT TOL: the runs {first last} (sample indices, in time order) within which VIN
# and VOUT each stay within TOL of their values at the run's last sample.
proc empas::plateau::runs {vin vout tol} {
    set n [llength $vin]
    if {[llength $vout] != $n} {
        error "plateau: [llength $vin] VIN samples for [llength $vout] VOUT samples"
    }
    set out {}
    set last [expr {$n - 1}]
    while {$last >= 0} {
        set a [lindex $vin $last]
        set b [lindex $vout $last]
        set i $last
        while {$i > 0 && abs([lindex $vin $i-1] - $a) <= $tol
                && abs([lindex $vout $i-1] - $b) <= $tol} {
            incr i -1
        }
        lappend out [list $i $last]
        set last [expr {$i - 1}]
    }
    return [lreverse $out]
}

# find T VIN VOUT EDGES ?TOL? ?MINCYCLES?: the plateaus, in time order, each a dict with
# t0 t1 (s, its first and last sample), cycles (its whole cycles {start end} between the
# rising clock EDGES), vin vout (V, their time-means over its second-to-last whole cycle,
# the one that is measured, so that a ramp sample at the run's end does not shift them) and
# dv (vout - vin rounded to 1 mV). Runs with no whole cycle are ramps and are skipped; one
# with fewer than MINCYCLES (at least 2) whole cycles is an error.
proc empas::plateau::find {T vin vout edges {tol 0.002} {mincycles 3}} {
    if {[llength $T] != [llength $vin]} {
        error "plateau: [llength $T] times for [llength $vin] samples"
    }
    if {[llength $edges] < 2} {
        error "plateau: [llength $edges] rising clock edges, no whole cycle"
    }
    set mincycles [expr {max($mincycles, 2)}]
    set out {}
    foreach run [runs $vin $vout $tol] {
        lassign $run i0 i1
        set t0 [lindex $T $i0]
        set t1 [lindex $T $i1]
        set cyc [empas::cycle::cycles $edges $t0 $t1]
        if {![llength $cyc]} {
            continue
        }
        if {[llength $cyc] < $mincycles} {
            error [format "plateau VIN %.4g V, VOUT %.4g V from %.4g to %.4g us holds %d whole cycles, fewer than %d" \
                [lindex $vin $i1] [lindex $vout $i1] [expr {$t0 * 1e6}] [expr {$t1 * 1e6}] \
                [llength $cyc] $mincycles]
        }
        lassign [lindex $cyc end-1] m0 m1
        set a [empas::cycle::mean $T $vin $m0 $m1]
        set b [empas::cycle::mean $T $vout $m0 $m1]
        lappend out [dict create t0 $t0 t1 $t1 vin $a vout $b \
            dv [expr {round(($b - $a) * 1000.0) / 1000.0}] cycles $cyc]
    }
    return $out
}

# near DV TARGET ?TOL?: whether DV is TARGET within TOL (5 mV).
proc empas::plateau::near {dv target {tol 0.005}} {
    return [expr {abs($dv - $target) <= $tol + 1e-9}]
}
