# EMPAS measurements: the real-number model's parameters from block runs, and its file.
#
# The model (model/empas_model.sv) reads
#   I1     = max(0, K (VOUT - VIN) - VOFF) / R0
#   ISLOPE = I1 (A0 + SQ (t - t_edge - T_RST))
# with I1 the current that the servo node X carries (the clamp's copy into M8).

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval empas::model {
    # the model's parameters, in the order of its module header, with their units in the file
    variable names {K VOFF R0 SQ A0 T_RST TAU_EN}
}

# frontend DVS VOVIS I1S: the front end's line through the points (VOUT - VIN, V_O - V_I, I1):
# K is the slope of V_O - V_I against VOUT - VIN; I1 = g (VOUT - VIN) + h is the best-fit line of
# I1, so R0 = K / g and VOFF = -h R0 (I1 = (K dV - VOFF) / R0). Returns a dict K R0 VOFF g h.
# At least 3 points; g and K must be positive.
proc empas::model::frontend {dvs vovis i1s} {
    if {[llength $dvs] != [llength $vovis] || [llength $dvs] != [llength $i1s]} {
        error "model: [llength $dvs] points of VOUT - VIN, [llength $vovis] of V_O - V_I, [llength $i1s] of I1"
    }
    set k [lindex [empas::fit::line $dvs $vovis] 0]
    lassign [empas::fit::line $dvs $i1s] g h
    if {$k <= 0 || $g <= 0} {
        error "model: the front end does not rise with VOUT - VIN (K $k, dI1/dV $g)"
    }
    set r0 [expr {$k / $g}]
    return [dict create K $k R0 $r0 VOFF [expr {-$h * $r0}] g $g h $h]
}

# through_origin XS YS: the least-squares slope of the line y = s x through the origin,
# sum(x y) / sum(x x). At least 2 points, x not all 0.
proc empas::model::through_origin {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "model: [llength $xs] x values for [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "model: [llength $xs] points, fewer than 2"
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$sxx == 0} {
        error "model: every x is 0"
    }
    return [expr {$sxy / $sxx}]
}

# write PATH PARAMS: the parameter file, one `NAME = value` a line in the model's order, for
# model/boost.sh (`iverilog -P`) and the model bench's defparams; every one of the model's
# parameters must be in the dict PARAMS, and no other.
proc empas::model::write {path params} {
    variable names
    if {[lsort [dict keys $params]] ne [lsort $names]} {
        error "model: parameters [lsort [dict keys $params]], the model has [lsort $names]"
    }
    set f [open $path w]
    foreach n $names {
        puts $f [format "%s = %.8g" $n [dict get $params $n]]
    }
    close $f
}

# read PATH: the parameter file as a dict; an unknown name, a repeated or missing one, or a line
# that is not `NAME = number` is an error.
proc empas::model::read {path} {
    variable names
    if {![file isfile $path]} {
        error "model: no parameter file $path"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set params [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Z_0-9]+)\s*=\s*(\S+)\s*$} $line - name value]
                || ![string is double -strict $value]} {
            error "model: $path line $n is not NAME = number: $line"
        }
        if {$name ni $names} {
            error "model: $path line $n: $name is not a parameter of the model"
        }
        if {[dict exists $params $name]} {
            error "model: $path line $n: $name given twice"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model: $path has no $name"
        }
    }
    return $params
}
