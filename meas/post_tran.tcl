# EMPAS tran bench: the ramp's peak in the full-scale segment of a hundred-cycle transient.
#
# Reads $SIGNOFF_DIR/tran.dat (time islope vin vout clk i1). VIN and VOUT step between plateaus
# with 1 us edges; the full-scale plateau is the one at VOUT - VIN = 2.3 V (the last, if
# several). Over its last 5 whole clock cycles:
#   ipk_fs_ua       mean of the cycles' peaks, uA: each cycle's ramp read before the reset (the
#                   largest sample over the cycle's last 10%, up to the next clock edge), so a
#                   glitch after an edge is not taken for the ramp's top
#   ipk_spread_pct  100 * (largest - smallest peak) / their mean
#   pk_i1           the mean peak over the mean of I1 (the clamp's current, column i1, A) at the
#                   same cycles' ends: the ramp's gain, a ratio of devices once the window's ends
#                   both come from VREF

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::tran {
    variable ncycles 5
}

# fs_cycles PLATEAUS: the last 5 whole cycles {start end} of the last plateau at VOUT - VIN =
# 2.3 V.
proc empas::tran::fs_cycles {plateaus} {
    variable ncycles
    set fs {}
    foreach p $plateaus {
        if {[empas::plateau::near [dict get $p dv] 2.3]} {
            set fs $p
        }
    }
    if {$fs eq ""} {
        error "no plateau at VOUT - VIN = 2.3 V (full scale)"
    }
    set cyc [dict get $fs cycles]
    if {[llength $cyc] < $ncycles} {
        error "the full-scale plateau holds [llength $cyc] whole cycles, fewer than $ncycles"
    }
    return [lrange $cyc end-[expr {$ncycles - 1}] end]
}

empas::post::run post_tran {
    set g [empas::post::grid tran.dat]
    dict with g {}
    foreach p $plateaus {
        empas::post::log plateau vin [format %.4g [dict get $p vin]] \
            vout [format %.4g [dict get $p vout]] dv [format %.4g [dict get $p dv]] \
            from_us [format %.4g [expr {[dict get $p t0] * 1e6}]] \
            to_us [format %.4g [expr {[dict get $p t1] * 1e6}]] \
            cycles [llength [dict get $p cycles]]
    }
    lassign [empas::post::columns [file join [empas::post::dir] tran.dat] i1] - I1
    set peaks {}
    set i1s {}
    foreach c [empas::tran::fs_cycles $plateaus] {
        lassign $c c0 c1
        set pk [empas::cycle::rampend $T $I $c0 $c1]
        set i1 [empas::cycle::at $T $I1 $c1]
        lappend peaks $pk
        lappend i1s $i1
        empas::post::log cycle start_us [format %.6g [expr {$c0 * 1e6}]] \
            peak_ua [format %.6g [expr {$pk * 1e6}]] i1_ua [format %.6g [expr {$i1 * 1e6}]]
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$peaks] / [llength $peaks]}]
    set mi1 [expr {[tcl::mathop::+ 0.0 {*}$i1s] / [llength $i1s]}]
    if {$mi1 <= 0} {
        error "I1 averages [expr {$mi1 * 1e6}] uA at the full-scale cycles' ends: no clamp current"
    }
    if {$mean <= 0} {
        error "full-scale peaks average [expr {$mean * 1e6}] uA: no ramp"
    }
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$peaks] - [tcl::mathfunc::min {*}$peaks]) / $mean}]
    empas::post::figure ipk_fs_ua [expr {$mean * 1e6}]
    empas::post::figure ipk_spread_pct $spread
    empas::post::figure pk_i1 [expr {$mean / $mi1}]
}
