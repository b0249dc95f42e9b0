# EMPAS tran bench: the ramp's peak in the full-scale segment of a hundred-cycle transient.
#
# Reads $SIGNOFF_DIR/tran.dat (time islope vin vout clk). VIN and VOUT step between plateaus
# with 1 us edges; the full-scale plateau is the one at VOUT - VIN = 2.3 V (the last, if
# several). Over its last 5 whole clock cycles:
#   ipk_fs_ua       mean of the cycles' peaks, uA: each cycle's ramp read before the reset (the
#                   largest sample over the cycle's last 10%, up to the next clock edge), so a
#                   glitch after an edge is not taken for the ramp's top
#   ipk_spread_pct  100 * (largest - smallest peak) / their mean

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::tran {
    variable ncycles 5
}

# fs_peaks T I PLATEAUS: the peaks (A) of the last 5 whole cycles of the last plateau at
# VOUT - VIN = 2.3 V.
proc empas::tran::fs_peaks {T I plateaus} {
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
    set peaks {}
    foreach c [lrange $cyc end-[expr {$ncycles - 1}] end] {
        lassign $c c0 c1
        set pk [empas::cycle::rampend $T $I $c0 $c1]
        lappend peaks $pk
        empas::post::log cycle start_us [format %.6g [expr {$c0 * 1e6}]] \
            peak_ua [format %.6g [expr {$pk * 1e6}]]
    }
    return $peaks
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
    set peaks [empas::tran::fs_peaks $T $I $plateaus]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$peaks] / [llength $peaks]}]
    if {$mean <= 0} {
        error "full-scale peaks average [expr {$mean * 1e6}] uA: no ramp"
    }
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$peaks] - [tcl::mathfunc::min {*}$peaks]) / $mean}]
    empas::post::figure ipk_fs_ua [expr {$mean * 1e6}]
    empas::post::figure ipk_spread_pct $spread
}
