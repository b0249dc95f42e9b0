# Synthetic transients for the end-to-end tests of the post scripts (sourced by tests/*.test).
# Needs meas/wrdata.tcl.

# plateaus_file PATH PLATEAUS RAMP ?COLUMNS? ?GLITCH?: a transient of VIN and VOUT plateaus joined by
# RAMP-long linear ramps, sampled every 5 ns, with a 1 MHz clock (0 to 1.2 V, 2 ns edges)
# rising at 0.3 us + k us. Each plateau is {vin vout slopes ?a?}: it holds one whole clock
# cycle per entry of slopes, in which islope rises with that slope (A/s, its least-squares
# slope over 10 to 90% of the cycle) bowed by A*((tau/P)^2 - tau/P), to 20 ns before the
# cycle's end, then falls to 0. Cycles that are not wholly inside a plateau ramp at 5 A/s.
# GLITCH (A) is added from 4 to 8 ns after every rising clock edge, as a reset's kick would be.
# Column i1 (the clamp's current, where COLUMNS names it) is 10 uA throughout.
proc plateaus_file {path plateaus ramp {columns {time islope vin vout clk}} {glitch 0.0}} {
    set P 1e-6
    set phase 0.3e-6
    set h 5e-9
    # schedule: segments {start end vin0 vout0 vin1 vout1}, and the cycles' shapes by index
    set segs {}
    set shape [dict create]
    set s 0.0
    set vprev {}
    foreach p $plateaus {
        lassign $p vin vout slopes a
        if {$a eq ""} {set a 0.0}
        if {[llength $vprev]} {
            lassign $vprev pi po pe
            lappend segs [list $pe [expr {$pe + $ramp}] $pi $po $vin $vout]
            set s [expr {$pe + $ramp}]
        }
        set k0 [expr {int(ceil(($s - $phase) / $P - 1e-9))}]
        set k 0
        foreach sl $slopes {
            dict set shape [expr {$k0 + $k}] [list $sl $a]
            incr k
        }
        set e [expr {$phase + ($k0 + [llength $slopes]) * $P + 0.2 * $P}]
        lappend segs [list $s $e $vin $vout $vin $vout]
        set vprev [list $vin $vout $e]
    }
    set tend [lindex $segs end 1]
    set T {}; set I {}; set VI {}; set VO {}; set C {}
    set seg 0
    set top [expr {$P - 20e-9}]
    set n [expr {int(round($tend / $h))}]
    for {set j 0} {$j <= $n} {incr j} {
        set t [expr {$j * $h}]
        while {$t > [lindex $segs $seg 1] + 1e-15 && $seg < [llength $segs] - 1} {
            incr seg
        }
        lassign [lindex $segs $seg] s0 s1 a0 b0 a1 b1
        set x [expr {($t - $s0) / ($s1 - $s0)}]
        set x [expr {min(1.0, max(0.0, $x))}]
        lappend VI [expr {$a0 + ($a1 - $a0) * $x}]
        lappend VO [expr {$b0 + ($b1 - $b0) * $x}]
        set u [expr {$t - $phase}]
        set k [expr {int(floor($u / $P + 1e-9))}]
        set tau [expr {max(0.0, $u - $k * $P)}]
        if {$u < 0} {
            set i 0.0
        } else {
            lassign [expr {[dict exists $shape $k] ? [dict get $shape $k] : {5.0 0.0}}] sl a
            set m [expr {$sl - $a / $P}]
            if {$tau < $top} {
                set i [expr {$m * $tau + $a * ($tau / $P) ** 2}]
            } else {
                set i [expr {($m * $top + $a * ($top / $P) ** 2) * ($P - $tau) / 20e-9}]
            }
        }
        if {$u >= 0 && $tau >= 4e-9 && $tau < 8e-9} {
            set i [expr {$i + $glitch}]
        }
        lappend I $i
        set ph [expr {$u - floor($u / $P + 1e-9) * $P}]
        if {$ph < 1e-9} {
            set c [expr {0.6 + 0.6 * $ph / 1e-9}]
        } elseif {$ph < 0.5 * $P - 1e-9} {
            set c 1.2
        } elseif {$ph < 0.5 * $P + 1e-9} {
            set c [expr {1.2 - 0.6 * ($ph - 0.5 * $P + 1e-9) / 1e-9}]
        } elseif {$ph < $P - 1e-9} {
            set c 0.0
        } else {
            set c [expr {0.6 * ($ph - $P + 1e-9) / 1e-9}]
        }
        lappend C $c
        lappend T $t
    }
    set all [dict create time $T islope $I vin $VI vout $VO clk $C i1 [lrepeat [llength $T] 10e-6]]
    set cols {}
    foreach name $columns {
        lappend cols [dict get $all $name]
    }
    empas::wrdata::write $path $columns $cols
}
