# EMPAS transfer bench: slope against VOUT - VIN over the VIN x VOUT grid.
#
# Reads $SIGNOFF_DIR/transfer.dat (time islope vin vout clk). Each plateau of VIN and VOUT is
# one grid point; its second-to-last whole clock cycle is measured and its last one checks
# that the servo had settled. Full scale (FS) is the point at VOUT - VIN = 2.3 V.
#   lin_pctfs   largest distance of the slope from its best-fit line over 0.5 <= dV <= 2.3 V,
#               in % of that line's value at 2.3 V
#   tlin_pct    worst ramp nonlinearity in time (% of the ramp's end) at dV = 0.5 V and 2.3 V
#   ineg_pctfs  worst peak at dV < 0 (the clamp point): the largest |ISLOPE| over the whole
#               measured cycle, glitches included, in % of the FS peak
# The FS peak is the ramp read before the reset (cycle::rampend), not the cycle's maximum.
#   settle_pct  worst slope change from the measured cycle to the next, in % of the FS slope
#   fs_ua       FS peak (uA); points: number of grid points

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::transfer {}

# measure T I P: plateau P with the figures of its cycles added, of the measured cycle: slope
# (A/s), peak (the ramp's end read before the reset, A), absmax (max |I| over the whole cycle,
# A) and tlin (% of the ramp's end); check (A/s), the slope of the last cycle.
proc empas::transfer::measure {T I p} {
    set cyc [dict get $p cycles]
    lassign [lindex $cyc end-1] m0 m1
    lassign [lindex $cyc end] c0 c1
    set period [expr {$m1 - $m0}]
    lassign [empas::cycle::window $T $I $m0 $m1] - ys
    set absmax 0.0
    foreach y $ys {
        set absmax [expr {max($absmax, abs($y))}]
    }
    dict set p slope [empas::cycle::slope $T $I $m0 $period]
    dict set p check [empas::cycle::slope $T $I $c0 [expr {$c1 - $c0}]]
    dict set p peak [empas::cycle::rampend $T $I $m0 $m1]
    dict set p absmax $absmax
    dict set p tlin [empas::cycle::tlin $T $I $m0 $period]
    return $p
}

# mean XS: the arithmetic mean of a non-empty list.
proc empas::transfer::mean {xs} {
    return [expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]}]
}

empas::post::run post_transfer {
    set g [empas::post::grid transfer.dat]
    dict with g {}
    if {![llength $plateaus]} {
        error "no plateau with 3 whole clock cycles in transfer.dat"
    }
    set points {}
    foreach p $plateaus {
        set p [empas::transfer::measure $T $I $p]
        lappend points $p
        empas::post::log point \
            vin [format %.4g [dict get $p vin]] vout [format %.4g [dict get $p vout]] \
            dv [format %.4g [dict get $p dv]] \
            t_us [format %.4g [expr {[lindex [dict get $p cycles] end-1 0] * 1e6}]] \
            slope_ua_per_us [format %.6g [dict get $p slope]] \
            check_ua_per_us [format %.6g [dict get $p check]] \
            peak_ua [format %.6g [expr {[dict get $p peak] * 1e6}]] \
            tlin_pct [format %.4g [dict get $p tlin]]
    }

    # full scale
    set fs_slopes {}
    set fs_peaks {}
    foreach p $points {
        if {[empas::plateau::near [dict get $p dv] 2.3]} {
            lappend fs_slopes [dict get $p slope]
            lappend fs_peaks [dict get $p peak]
        }
    }
    if {![llength $fs_slopes]} {
        error "no plateau at VOUT - VIN = 2.3 V (full scale)"
    }
    set slope_fs [empas::transfer::mean $fs_slopes]
    set peak_fs [empas::transfer::mean $fs_peaks]
    if {$slope_fs == 0 || $peak_fs <= 0} {
        error "full-scale slope $slope_fs A/s, peak $peak_fs A: no ramp at full scale"
    }

    # settling: the measured cycle against the next, in % of the FS slope
    set settle 0.0
    foreach p $points {
        set s [expr {100.0 * abs([dict get $p slope] - [dict get $p check]) / abs($slope_fs)}]
        set settle [expr {max($settle, $s)}]
    }

    # slope linearity over 0.5 to 2.3 V
    set xs {}
    set ys {}
    foreach p $points {
        set dv [dict get $p dv]
        if {$dv >= 0.5 - 0.005 - 1e-9 && $dv <= 2.3 + 0.005 + 1e-9} {
            lappend xs $dv
            lappend ys [dict get $p slope]
        }
    }
    set distinct [llength [lsort -unique -real $xs]]
    if {$distinct < 3} {
        error "$distinct distinct VOUT - VIN values within 0.5 to 2.3 V, fewer than 3"
    }
    lassign [empas::fit::line $xs $ys] a b
    set fit_fs [expr {abs($a * 2.3 + $b)}]
    if {$fit_fs == 0} {
        error "the best-fit slope line is zero at 2.3 V"
    }
    set lin [expr {100.0 * [empas::fit::maxdev $xs $ys] / $fit_fs}]

    # ramp linearity in time at both ends of the span
    set tlin {}
    foreach end {0.5 2.3} {
        set found 0
        foreach p $points {
            if {[empas::plateau::near [dict get $p dv] $end]} {
                lappend tlin [dict get $p tlin]
                set found 1
            }
        }
        if {!$found} {
            error "no plateau at VOUT - VIN = $end V for the ramp linearity"
        }
    }

    # the clamp point
    set ineg {}
    foreach p $points {
        if {[dict get $p dv] < 0} {
            lappend ineg [expr {100.0 * [dict get $p absmax] / $peak_fs}]
        }
    }
    if {![llength $ineg]} {
        error "no plateau with VOUT below VIN (clamp point)"
    }

    empas::post::figure lin_pctfs $lin
    empas::post::figure tlin_pct [tcl::mathfunc::max {*}$tlin]
    empas::post::figure ineg_pctfs [tcl::mathfunc::max {*}$ineg]
    empas::post::figure settle_pct $settle
    empas::post::figure fs_ua [expr {$peak_fs * 1e6}]
    empas::post::figure points [llength $points]
}
