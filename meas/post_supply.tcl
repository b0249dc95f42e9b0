# EMPAS supply bench: power-down and active supply currents.
#
# Reads $SIGNOFF_DIR/supply.dat (time iavdd idvdd ivout ivin iibias en clk), the currents
# into the macro's pins, with CLK running throughout and EN rising once.
#   Power-down: the whole clock cycles that end before EN first rises, less the first one.
#     ipd_ua  mean of iavdd + idvdd + ivout + ivin + iibias; ipd_<pin>_ua each pin's mean
#   Active: the last 10 whole cycles after EN rises.
#     iavdd_ua, idvdd_ua  mean AVDD and DVDD currents

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::supply {
    variable pins {avdd dvdd vout vin ibias}
    variable pd_min 3        ;# power-down cycles needed
    variable active_n 10     ;# active cycles measured
}

# windows T EN CLK: {pd_start pd_end act_start act_end}, the power-down and active spans,
# each a run of whole clock cycles.
proc empas::supply::windows {T en clk} {
    variable pd_min
    variable active_n
    set ten [lindex [empas::cycle::rising $T $en [empas::cycle::midpoint $en]] 0]
    if {$ten eq ""} {
        error "EN never rises"
    }
    set edges [empas::cycle::rising $T $clk [empas::cycle::midpoint $clk]]
    set pd [lrange [empas::cycle::cycles $edges [lindex $T 0] $ten] 1 end]
    if {[llength $pd] < $pd_min} {
        error "[llength $pd] whole power-down cycles (after the first) before EN rises, fewer than $pd_min"
    }
    set act [empas::cycle::cycles $edges $ten [lindex $T end]]
    if {[llength $act] < $active_n} {
        error "[llength $act] whole cycles after EN rises, fewer than $active_n"
    }
    set act [lrange $act end-[expr {$active_n - 1}] end]
    return [list [lindex $pd 0 0] [lindex $pd end 1] [lindex $act 0 0] [lindex $act end 1]]
}

empas::post::run post_supply {
    set data [empas::post::load [file join [empas::post::dir] supply.dat]]
    set T [empas::cycle::check_time [empas::wrdata::column $data time]]
    lassign [empas::supply::windows $T [empas::wrdata::column $data en] \
        [empas::wrdata::column $data clk]] p0 p1 a0 a1
    set total 0.0
    foreach pin $::empas::supply::pins {
        set col [empas::wrdata::column $data i$pin]
        set ipd($pin) [empas::cycle::mean $T $col $p0 $p1]
        set total [expr {$total + $ipd($pin)}]
    }
    set iavdd [empas::cycle::mean $T [empas::wrdata::column $data iavdd] $a0 $a1]
    set idvdd [empas::cycle::mean $T [empas::wrdata::column $data idvdd] $a0 $a1]
    empas::post::log power_down from_us [format %.4g [expr {$p0 * 1e6}]] \
        to_us [format %.4g [expr {$p1 * 1e6}]] active from_us [format %.4g [expr {$a0 * 1e6}]] \
        to_us [format %.4g [expr {$a1 * 1e6}]]
    empas::post::figure ipd_ua [expr {$total * 1e6}]
    foreach pin $::empas::supply::pins {
        empas::post::figure ipd_${pin}_ua [expr {$ipd($pin) * 1e6}]
    }
    empas::post::figure iavdd_ua [expr {$iavdd * 1e6}]
    empas::post::figure idvdd_ua [expr {$idvdd * 1e6}]
}
