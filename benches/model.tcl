# EMPAS model bench (command bench `model`): the real-number model's parameters from block runs
# at the corner that signoff gives, the model against the transistors on the mid-scale slope, and
# the boost loop on the model.
#   1. benches/model_fe.sp: the front end (bias, level shift, clamp): K, R0, VOFF from the DC
#      sweeps over the transfer grid (0.5 <= VOUT - VIN <= 2.3 V, VOUT 2.0 to 3.3 V), the copies'
#      ratios, TAU_EN from I1's start-up after EN (2% settling = TAU_EN ln 50).
#   2. benches/model_core.sp: the core with I1 from bench sources at the front end's I1 for
#      VOUT - VIN = 2.3, 1.4, 0.5 V: SQ (the ramp's slope per I1, through the origin), A0 (the
#      best-fit line at the ramp's start, per I1), T_RST (CLK edge to the reset's end).
#   3. benches/model_macro.sp: the whole macro at VOUT - VIN = 1.15 V, and model/model_tb.sv, the
#      model at the same point: slope_err_pct = 100 |model / transistors - 1|, each slope fitted
#      over 10 to 90% of the second-to-last whole cycle.
#   4. model/boost.sh with the parameters: p2_comp_pct, p2_nocomp_pct.
# Decks are run as written, behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR; the
# macro's also behind benches/empas_tb.inc and circuits/empas_core.spice. Exits 1 on any failed
# run, missing file or measure, with no figure printed.
#
#     tclsh benches/model.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas post.tcl]
source [file join $root meas model.tcl]
source [file join $root meas runspice.tcl]

namespace eval empas::modelbench {
    variable dir
    variable grid_lo 0.5
    variable grid_hi 2.3
    variable vout_lo 2.0
    variable vout_hi 3.3
    variable mid_vin 1.4
    variable mid_vout 2.55
}

# text, deck and spice: meas/runspice.tcl's, in this bench's run folder.
proc empas::modelbench::text {path} {
    return [empas::runspice::text $path]
}

proc empas::modelbench::deck {name body {extra {}}} {
    variable dir
    return [empas::runspice::deck $dir $name $body $extra]
}

proc empas::modelbench::spice {deck files} {
    variable dir
    empas::runspice::spice $dir $deck $files
}

# subst_params BODY VALUES: BODY with each `.param NAME = ...` line whose first name is a key of
# VALUES replaced by `.param NAME = value`; every key must match one line.
proc empas::modelbench::subst_params {body values} {
    foreach {name value} $values {
        set n [regsub -line -all "^\\.param $name = .*\$" $body ".param $name = $value" body]
        if {$n != 1} {
            error "model: the deck has $n lines `.param $name = ...`, not one"
        }
    }
    return $body
}

# measured EDGES T0 T1: the second-to-last whole cycle {c0 c1} between the rising clock edges
# EDGES inside [T0, T1]; at least three whole cycles there.
proc empas::modelbench::measured {edges t0 t1} {
    set cyc [empas::cycle::cycles $edges $t0 $t1]
    if {[llength $cyc] < 3} {
        error "model: [llength $cyc] whole cycles in \[$t0, $t1\] s, fewer than 3"
    }
    return [lindex $cyc end-1]
}

empas::post::run model {
    set ::empas::modelbench::dir [empas::post::dir]
    namespace eval empas::modelbench {
        # ---- 1. the front end
        set fe [deck model_fe [text benches/model_fe.sp]]
        spice $fe {model_fe_v1p0.dat model_fe_v1p4.dat model_fe_v1p8.dat model_fe_wake.dat}
        set dvs {}; set vovis {}; set i1s {}; set irs {}; set ios {}
        foreach {tag vin} {v1p0 1.0 v1p4 1.4 v1p8 1.8} {
            set d [empas::wrdata::read [file join $dir model_fe_$tag.dat]]
            set vout [lindex [dict keys $d] 0]
            set vouts [dict get $d $vout]
            foreach v $vouts vo [dict get $d vovi] ix [dict get $d i1x] ir [dict get $d i1r] \
                    io [dict get $d i1o] {
                set dv [expr {$v - $vin}]
                if {$dv >= $grid_lo - 1e-9 && $dv <= $grid_hi + 1e-9
                        && $v >= $vout_lo - 1e-9 && $v <= $vout_hi + 1e-9} {
                    lappend dvs $dv; lappend vovis $vo; lappend i1s $ix
                    lappend irs $ir; lappend ios $io
                }
            }
        }
        if {[llength $dvs] < 20} {
            error "model: [llength $dvs] front-end points on the grid, fewer than 20"
        }
        set fit [empas::model::frontend $dvs $vovis $i1s]
        set rr [empas::model::through_origin $i1s $irs]
        set ro [empas::model::through_origin $i1s $ios]
        lassign [empas::post::columns [file join $dir model_fe_wake.dat] i1x] T I
        set final [empas::cycle::mean $T $I [expr {[lindex $T end] - 0.5e-6}] [lindex $T end]]
        set t2 [empas::settle::time $T $I 0.5e-6 $final 0.02]
        set tau [expr {$t2 / log(50.0)}]

        # ---- 2. the core at three I1
        set i1pts {}
        set vals {}
        set k 1
        foreach dv [list $grid_hi [expr {($grid_lo + $grid_hi) / 2.0}] $grid_lo] {
            set ix [expr {[dict get $fit g] * $dv + [dict get $fit h]}]
            lappend i1pts $ix
            lappend vals ix$k [format %.6g $ix] ir$k [format %.6g [expr {$rr * $ix}]] \
                io$k [format %.6g [expr {$ro * $ix}]]
            incr k
        }
        set core [deck model_core [subst_params [text benches/model_core.sp] $vals]]
        spice $core model_core.dat
        lassign [empas::post::columns [file join $dir model_core.dat] islope clk rst] T I C R
        set edges [empas::cycle::rising $T $C [empas::cycle::midpoint $C]]
        set rthr [empas::cycle::midpoint $R]
        set slopes {}; set a0s {}; set trsts {}
        foreach {p0 p1} {0 6.25e-6 6.25e-6 12.25e-6 12.25e-6 18.25e-6} ix $i1pts {
            lassign [measured $edges $p0 [expr {$p1 + 1e-9}]] c0 c1
            set per [expr {$c1 - $c0}]
            # the reset's end: the reset line's first fall after the edge
            set falls [empas::cycle::rising $T [lmap r $R {expr {-$r}}] [expr {-$rthr}]]
            set trst ""
            foreach tf $falls {
                if {$tf > $c0} { set trst [expr {$tf - $c0}]; break }
            }
            if {$trst eq "" || $trst > 0.1 * $per} {
                error "model: no end of the reset within 10% of the cycle at $c0 s"
            }
            lassign [empas::cycle::window $T $I [expr {$c0 + 0.1 * $per}] [expr {$c0 + 0.9 * $per}]] ts ys
            lassign [empas::fit::line $ts $ys] s b
            lappend slopes $s
            lappend a0s [expr {($s * ($c0 + $trst) + $b) / $ix}]
            lappend trsts $trst
        }
        set sq [empas::model::through_origin $i1pts $slopes]
        set a0 [expr {([lindex $a0s 0] + [lindex $a0s 1] + [lindex $a0s 2]) / 3.0}]
        set trst [expr {([lindex $trsts 0] + [lindex $trsts 1] + [lindex $trsts 2]) / 3.0}]
        set params [dict create K [dict get $fit K] VOFF [dict get $fit VOFF] \
            R0 [dict get $fit R0] SQ $sq A0 $a0 T_RST [expr {$trst * 1e9}] \
            TAU_EN [expr {$tau * 1e9}]]
        set pfile [file join $dir model_params.txt]
        empas::model::write $pfile $params
        empas::post::log "parameters: $params"
        empas::post::log "core: I1 $i1pts A, slopes $slopes A/s, A0 $a0s, T_RST $trsts s"

        # ---- 3. the macro and the model at mid-scale
        set mac [deck model_macro [text benches/model_macro.sp] \
            {benches/empas_tb.inc circuits/empas_core.spice}]
        spice $mac model_macro.dat
        lassign [empas::post::columns [file join $dir model_macro.dat] islope clk] T I C
        set edges [empas::cycle::rising $T $C [empas::cycle::midpoint $C]]
        lassign [measured $edges 0 [lindex $T end]] c0 c1
        set s_tr [empas::cycle::slope $T $I $c0 [expr {$c1 - $c0}]]

        # the corner's parameters as defparams on the bench's model, from a second top module
        set psv [file join $dir model_tb_params.sv]
        set fd [open $psv w]
        puts $fd "module model_tb_params;"
        dict for {n v} [empas::model::read $pfile] {
            puts $fd "  defparam model_tb.dut.$n = $v;"
        }
        puts $fd "endmodule"
        close $fd
        set vvp [file join $dir model_tb.vvp]
        file delete -force $vvp [file join $dir model_tb.dat]
        exec iverilog -g2012 -o $vvp model/empas_model.sv model/model_tb.sv $psv 2>@1
        exec vvp -n $vvp +vout=$mid_vout +vin=$mid_vin +out=[file join $dir model_tb.dat] > [file join $dir model_tb.log] 2>@1
        lassign [empas::post::columns [file join $dir model_tb.dat] islope clk] T I C
        set edges [empas::cycle::rising $T $C 0.5]
        lassign [measured $edges 0 [lindex $T end]] c0 c1
        set s_mo [empas::cycle::slope $T $I $c0 [expr {$c1 - $c0}]]
        empas::post::log "mid-scale slope: transistors $s_tr A/s, model $s_mo A/s"
        if {$s_tr <= 0} {
            error "model: the transistors' slope at mid-scale is $s_tr A/s, not positive"
        }

        # ---- 4. the boost loop on the model
        if {[catch {exec bash model/boost.sh $pfile 2>@1} bout]} {
            error "model/boost.sh failed: $bout"
        }
        set p2 [dict create]
        foreach line [split $bout \n] {
            if {[regexp {^(p2_comp_pct|p2_nocomp_pct) = (\S+)$} $line - n v]} {
                if {![string is double -strict $v]} {
                    error "model/boost.sh printed $line"
                }
                dict set p2 $n $v
            } elseif {[string first " = " $line] < 0} {
                empas::post::log "boost: $line"
            }
        }
        foreach n {p2_comp_pct p2_nocomp_pct} {
            if {![dict exists $p2 $n]} {
                error "model/boost.sh printed no $n"
            }
        }

        empas::post::figure slope_err_pct [expr {100.0 * abs($s_mo / $s_tr - 1.0)}]
        empas::post::figure slope_tr_ua_us $s_tr
        empas::post::figure slope_model_ua_us $s_mo
        empas::post::figure p2_comp_pct [dict get $p2 p2_comp_pct]
        empas::post::figure p2_nocomp_pct [dict get $p2 p2_nocomp_pct]
        empas::post::figure k [dict get $params K]
        empas::post::figure r0_kohm [expr {[dict get $params R0] / 1e3}]
        empas::post::figure voff_mv [expr {[dict get $params VOFF] * 1e3}]
        empas::post::figure sq_per_us [expr {$sq * 1e-6}]
        empas::post::figure a0 $a0
        empas::post::figure t_rst_ns [expr {$trst * 1e9}]
        empas::post::figure tau_en_ns [expr {$tau * 1e9}]
        empas::post::figure copy_dr_ratio $rr
        empas::post::figure copy_ota_ratio $ro
        foreach ix $i1pts s $slopes n {fs mid lo} {
            empas::post::figure sq_${n}_per_us [expr {$s / $ix * 1e-6}]
        }
    }
}
