# EMPAS measurements: settling time.

source [file join [file dirname [info script]] cycle.tcl]

namespace eval empas::settle {}

# time T Y T0 FINAL TOL: how long after T0 the signal Y stays outside the band
# FINAL +- TOL*|FINAL|: the last time after T0 at which |Y - FINAL| > TOL*|FINAL|, taken where
# Y crosses into the band (interpolated between the last sample outside and the next one),
# minus T0; 0 if Y is inside the band from T0 on. An error if the last sample is outside the
# band (not settled within the data), if FINAL is 0, or if T0 is not inside the data.
proc empas::settle::time {T Y T0 FINAL TOL} {
    if {[llength $T] != [llength $Y]} {
        error "settle: [llength $T] times for [llength $Y] values"
    }
    if {$FINAL == 0} {
        error "settle: the final value is 0, so a relative band has no width"
    }
    if {$TOL <= 0} {
        error "settle: tolerance $TOL is not positive"
    }
    set band [expr {$TOL * abs($FINAL)}]
    if {abs([lindex $Y end] - $FINAL) > $band} {
        error "settle: the last sample, [lindex $Y end] at [lindex $T end] s, is outside $FINAL +- $band: not settled"
    }
    # the samples from T0 on, starting with Y interpolated at T0
    set ts [list $T0]
    set ys [list [empas::cycle::at $T $Y $T0]]
    set i [empas::cycle::first $T $T0]
    foreach t [lrange $T $i end] y [lrange $Y $i end] {
        if {$t > $T0} {
            lappend ts $t
            lappend ys $y
        }
    }
    for {set k [expr {[llength $ts] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $ys $k] - $FINAL) > $band} break
    }
    if {$k < 0} {
        return 0.0
    }
    set tk [lindex $ts $k]
    set yk [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    set edge [expr {$yk > $FINAL ? $FINAL + $band : $FINAL - $band}]
    set tc [expr {$tk + ($edge - $yk) * ([lindex $ts $k+1] - $tk) / double($y1 - $yk)}]
    return [expr {$tc - $T0}]
}
