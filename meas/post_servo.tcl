# EMPAS servo bench: phase margin of the triode servo loop over the I1 range.
#
# Reads every $SIGNOFF_DIR/servo_*.dat (frequency tv_re tv_im ti_re ti_im), one per
# operating point: the voltage- and current-injection ratios at the loop's break point.
#   pm_deg     lowest phase margin over the files
#   fc_min_hz  lowest crossover frequency, fc_max_hz highest

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval empas::servo {}

# margin PATH: the dict {pm_deg fc_hz} of one servo file's loop gain.
proc empas::servo::margin {path} {
    set data [empas::post::load $path]
    lassign [empas::ac::middlebrook [empas::wrdata::column $data tv_re] \
        [empas::wrdata::column $data tv_im] [empas::wrdata::column $data ti_re] \
        [empas::wrdata::column $data ti_im]] re im
    return [empas::ac::phase_margin [empas::wrdata::column $data frequency] $re $im]
}

empas::post::run post_servo {
    set pms {}
    set fcs {}
    foreach path [empas::post::files servo_*.dat] {
        if {[catch {empas::servo::margin $path} m]} {
            error "[file tail $path]: $m"
        }
        lappend pms [dict get $m pm_deg]
        lappend fcs [dict get $m fc_hz]
        empas::post::log servo [file tail $path] pm_deg [format %.4g [dict get $m pm_deg]] \
            fc_hz [format %.4g [dict get $m fc_hz]]
    }
    empas::post::figure pm_deg [tcl::mathfunc::min {*}$pms]
    empas::post::figure fc_min_hz [tcl::mathfunc::min {*}$fcs]
    empas::post::figure fc_max_hz [tcl::mathfunc::max {*}$fcs]
}
