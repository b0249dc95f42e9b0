# End-to-end tests of meas/post_wake.tcl on synthetic wake_slope_*.dat and wake_start_*.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-wake]
file mkdir $tmp
set case 0

# newcase: a fresh folder under the scratch folder, as the deck's run folder.
proc newcase {} {
    set dir [file join $::tmp case[incr ::case]]
    file mkdir $dir
    return $dir
}

# figures SCRIPT DIR: runs the post script on DIR; the dict of its figures, or an error with
# its output if it failed.
proc figures {script dir} {
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec [info nameofexecutable] [file join $::root meas $script] 2>@1} out]} {
        error "$script failed: $out"
    }
    set figs {}
    foreach line [split $out \n] {
        if {[string first " = " $line] >= 0} {
            if {![regexp {^(\w+) = (\S+)$} $line - name value] || [dict exists $figs $name]} {
                error "bad figure line: $line"
            }
            dict set figs $name $value
        }
    }
    return $figs
}

# output SCRIPT DIR: everything the post script printed on success.
proc output {script dir} {
    set ::env(SIGNOFF_DIR) $dir
    exec [info nameofexecutable] [file join $::root meas $script]
}

# failure SCRIPT DIR: the message of a post script that must fail: non-zero exit and no
# figure printed, else a line that says what went wrong.
proc failure {script dir} {
    set ::env(SIGNOFF_DIR) $dir
    set rc [catch {exec [info nameofexecutable] [file join $::root meas $script]} out opts]
    if {!$rc || [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        return "NOT FAILED: $out"
    }
    if {[regexp -line {^\w+ = } $out]} {
        return "FIGURE PRINTED: $out"
    }
    return $out
}

# wake_slope_file PATH TEN SLOPES ?PULSE? ?TREL? ?GLITCH?: 0 to 19.9 us every 5 ns; the clock
# (0 to 1.2 V, 2 ns edges) rises at 0.3 us + k us; EN rises at TEN (after a high pulse from 0 to
# 0.5 us if PULSE); HOLD (1.2 V) falls through 0.6 V at TREL over 2 ns, by default 5 ns after the
# fourth rising edge after TEN, as the sequencer releases it; in cycle k islope ramps with the
# slope dict SLOPES gives for k (A/s; 0 if none), up to 20 ns before the cycle's end, then falls
# to 0; with GLITCH, 2 to 12 ns after its edge cycle k holds the ramp end of cycle k - 1 times
# (1 + GLITCH), as the clock edge's glitch.
proc wake_slope_file {path ten slopes {pulse 0} {trel ""} {glitch 0.0}} {
    set P 1e-6
    if {$trel eq ""} {
        set trel [expr {0.3e-6 + (ceil(($ten - 0.3e-6) / $P) + 3) * $P + 5e-9}]
    }
    set T {}; set I {}; set C {}; set E {}; set H {}
    for {set j 0} {$j <= 3980} {incr j} {
        set t [expr {$j * 5e-9}]
        set u [expr {$t - 0.3e-6}]
        set k [expr {int(floor($u / $P + 1e-9))}]
        set tau [expr {max(0.0, $u - $k * $P)}]
        set s [expr {[dict exists $slopes $k] ? [dict get $slopes $k] : 0.0}]
        if {$u < 0} {
            set i 0.0
        } elseif {$tau < $P - 20e-9} {
            set i [expr {$s * $tau}]
        } else {
            set i [expr {$s * ($P - 20e-9) * ($P - $tau) / 20e-9}]
        }
        set sp [expr {[dict exists $slopes [expr {$k - 1}]] ? [dict get $slopes [expr {$k - 1}]] : 0.0}]
        if {$u >= 0 && $tau > 2e-9 && $tau < 12e-9 && $glitch > 0} {
            set i [expr {max($i, $sp * ($P - 20e-9) * (1 + $glitch))}]
        }
        set ph [expr {$tau}]
        if {$u < 0} {set ph [expr {$u + $P}]}
        set c [expr {$ph < 0.5 * $P ? 1.2 : 0.0}]
        if {$ph >= $P - 1e-9} {set c [expr {0.6 * ($ph - $P + 1e-9) / 1e-9}]}
        if {$ph < 1e-9} {set c [expr {0.6 + 0.6 * $ph / 1e-9}]}
        set e [expr {min(1.2, max(0.0, 1.2 * ($t - $ten + 1e-9) / 2e-9))}]
        if {$pulse && $t < 0.5e-6} {set e 1.2}
        set h [expr {min(1.2, max(0.0, 1.2 * ($trel + 1e-9 - $t) / 2e-9))}]
        lappend T $t; lappend I $i; lappend C $c; lappend E $e; lappend H $h
    }
    empas::wrdata::write $path {time islope clk en hold} [list $T $I $C $E $H]
}

# wake_start_file PATH TEV TAU FINAL ?EV0 EV1?: 0 to 10 us every 2 ns; ev steps from EV0 to
# EV1 over 2 ns at TEV; i1 rises as FINAL*(1 - exp(-(t - TEV)/TAU)) after TEV.
proc wake_start_file {path tev tau final {ev0 0.0} {ev1 1.2}} {
    set T {}; set I {}; set V {}
    for {set j 0} {$j <= 5000} {incr j} {
        set t [expr {$j * 2e-9}]
        lappend T $t
        lappend I [expr {$t <= $tev ? 0.0 : $final * (1 - exp(-($t - $tev) / $tau))}]
        lappend V [expr {$ev0 + ($ev1 - $ev0) * min(1.0, max(0.0, ($t - $tev) / 2e-9))}]
    }
    empas::wrdata::write $path {time i1 ev} [list $T $I $V]
}

# wakes_slope_file PATH WAKES SLOPES: 0 to 29.9 us every 5 ns, the clock as in wake_slope_file;
# WAKES is a list of {TEN TFALL TREL}: EN rises at TEN and falls at TFALL ("" for never), HOLD
# is high while EN is low and from TEN until it falls through 0.6 V at TREL ("" for 5 ns after
# the fourth rising edge after TEN); in cycle k islope ramps with the slope dict SLOPES gives for
# k (A/s; 0 if none) as in wake_slope_file.
proc wakes_slope_file {path wakes slopes} {
    set P 1e-6
    set W {}
    foreach w $wakes {
        lassign $w ten tfall trel
        if {$trel eq ""} {
            set trel [expr {0.3e-6 + (ceil(($ten - 0.3e-6) / $P) + 3) * $P + 5e-9}]
        }
        if {$tfall eq ""} {
            set tfall 1.0
        }
        lappend W [list $ten $tfall $trel]
    }
    set T {}; set I {}; set C {}; set E {}; set H {}
    for {set j 0} {$j <= 5980} {incr j} {
        set t [expr {$j * 5e-9}]
        set u [expr {$t - 0.3e-6}]
        set k [expr {int(floor($u / $P + 1e-9))}]
        set tau [expr {max(0.0, $u - $k * $P)}]
        set s [expr {[dict exists $slopes $k] ? [dict get $slopes $k] : 0.0}]
        if {$u < 0} {
            set i 0.0
        } elseif {$tau < $P - 20e-9} {
            set i [expr {$s * $tau}]
        } else {
            set i [expr {$s * ($P - 20e-9) * ($P - $tau) / 20e-9}]
        }
        set ph [expr {$tau}]
        if {$u < 0} {set ph [expr {$u + $P}]}
        set c [expr {$ph < 0.5 * $P ? 1.2 : 0.0}]
        if {$ph >= $P - 1e-9} {set c [expr {0.6 * ($ph - $P + 1e-9) / 1e-9}]}
        if {$ph < 1e-9} {set c [expr {0.6 + 0.6 * $ph / 1e-9}]}
        # EN and HOLD: 2 ns edges centred on the given times
        set e 0.0
        set h 1.2
        foreach w $W {
            lassign $w ten tfall trel
            set e [expr {max($e, min(1.2, max(0.0, 1.2 * ($t - $ten + 1e-9) / 2e-9),
                max(0.0, 1.2 * ($tfall + 1e-9 - $t) / 2e-9)))}]
            if {$t > $trel - 1e-9 && $t < $tfall + 1e-9} {
                set h [expr {min(1.2, max(0.0, 1.2 * ($trel + 1e-9 - $t) / 2e-9,
                    1.2 * ($t - $tfall + 1e-9) / 2e-9))}]
            }
        }
        lappend T $t; lappend I $i; lappend C $c; lappend E $e; lappend H $h
    }
    empas::wrdata::write $path {time islope clk en hold} [list $T $I $C $E $H]
}

# Final slope 40.25 A/s from cycle 9 on; EN at 3.05 us, so cycles 7 on (ending 8.3 us and
# later) are judged, and HOLD falls at 6.305 us, 3.255 us after EN, after the fourth edge
# (6.3 us). Case A: cycle 7 is 1.5% high, 8 is 0.8% low (err 1.5%); case B: 0.5% and 0.7% (err
# 0.7%). Cycle 6, the first after the release, 10% off (or E6), ends 7.3 us: before EN + 5 us,
# not judged, but within the wake peak's span (3.05 to 8.3 us): 110% of the settled peak
# (40.25 A/s over 0.98 us), or 100*(1 + E6).
proc slopes {e7 e8 {e6 0.1}} {
    set s 40.25
    set d [dict create 6 [expr {$s * (1 + $e6)}] 7 [expr {$s * (1 + $e7)}] \
        8 [expr {$s * (1 + $e8)}]]
    for {set k 9} {$k <= 19} {incr k} {
        dict set d $k $s
    }
    return $d
}
set slopesA [slopes 0.015 -0.008]
set slopesB [slopes 0.005 -0.007]

# start_a: EN at 1 us, tau 0.3 us: 0.3*ln(50) = 1.1736 us; start_b: VOUT 1.675 -> 2.3 V at 2 us,
# tau 0.5 us: 1.9560 us.
proc starts {dir order} {
    set names [expr {$order ? {wake_start_a.dat wake_start_b.dat} : {wake_start_b.dat wake_start_a.dat}}]
    wake_start_file [file join $dir [lindex $names 0]] 1e-6 0.3e-6 10e-6
    wake_start_file [file join $dir [lindex $names 1]] 2e-6 0.5e-6 10e-6 1.675 2.3
}

test post_wake-1.1 {worse slope file first, worse start-up file last} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    wake_slope_file [file join $dir wake_slope_b.dat] 3.05e-6 $slopesB
    starts $dir 1
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f err_pct] 1.5 1e-6] \
        [near [dict get $f startup_us] [expr {0.5 * log(50.0)}] 1e-3]
} -result {1 1}

test post_wake-1.2 {worse slope file last, worse start-up file first} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesB
    wake_slope_file [file join $dir wake_slope_b.dat] 3.05e-6 $slopesA
    starts $dir 0
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f err_pct] 1.5 1e-6] \
        [near [dict get $f startup_us] [expr {0.5 * log(50.0)}] 1e-3]
} -result {1 1}

test post_wake-1.3 {one file each: the quicker start-up alone} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesB
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f err_pct] 0.7 1e-6] \
        [near [dict get $f startup_us] [expr {0.3 * log(50.0)}] 1e-3]
} -result {1 1}

test post_wake-1.4 {EN high at the start, then low, then rising: its rising edge counts} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA 1
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    near [dict get [figures post_wake.tcl $dir] err_pct] 1.5 1e-6
} -result 1

test post_wake-1.5 {EN 1 us later: cycle 7 is no longer judged} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 4.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    near [dict get [figures post_wake.tcl $dir] err_pct] 0.8 1e-6
} -result 1

test post_wake-1.6 {release and wake peak: known answers} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f release_us] 3.255 1e-6] [dict get $f release_edge] \
        [near [dict get $f wake_peak_pct] 110.0 1e-6]
} -result {1 4 1}

test post_wake-1.7 {worse wake peak and later release in the first file} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 [slopes 0.015 -0.008 0.25] 0 7.305e-6
    wake_slope_file [file join $dir wake_slope_b.dat] 3.05e-6 $slopesB
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f wake_peak_pct] 125.0 1e-6] [near [dict get $f release_us] 4.255 1e-6] \
        [dict get $f release_edge] [near [dict get $f err_pct] 1.5 1e-6]
} -result {1 1 5 1}

test post_wake-1.8 {worse wake peak and later release in the last file} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesB
    wake_slope_file [file join $dir wake_slope_b.dat] 3.05e-6 [slopes 0.015 -0.008 0.25] 0 7.305e-6
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f wake_peak_pct] 125.0 1e-6] [near [dict get $f release_us] 4.255 1e-6] \
        [dict get $f release_edge] [near [dict get $f err_pct] 1.5 1e-6]
} -result {1 1 5 1}

test post_wake-1.9 {EN 1 us later: the wake peak's span ends a cycle later} -body {
    set peaks {}
    foreach ten {3.05e-6 4.05e-6} {
        set dir [newcase]
        wake_slope_file [file join $dir wake_slope_a.dat] $ten [slopes 0.0 0.3 0.0]
        wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
        set f [figures post_wake.tcl $dir]
        lappend peaks [near [dict get $f wake_peak_pct] [expr {$ten < 4e-6 ? 100.0 : 130.0}] 1e-6] \
            [near [dict get $f release_us] 3.255 1e-6] [dict get $f release_edge]
    }
    set peaks
} -result {1 1 4 1 1 4}

test post_wake-1.10 {the clock edge's glitch: the wake peak against the settled cycle's largest value and against its ramp end} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA 0 "" 0.12
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f wake_peak_pct] 110.0 1e-6] \
        [near [dict get $f wake_peak_end_pct] 123.2 1e-6] [near [dict get $f err_pct] 1.5 1e-6]
} -result {1 1 1}

test post_wake-1.11 {the glitch alone, every ramp settled: a wake peak of 100% and a ramp-end figure of 112%} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 [slopes 0.0 0.0 0.0] 0 "" 0.12
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f wake_peak_pct] 100.0 1e-6] \
        [near [dict get $f wake_peak_end_pct] 112.0 1e-6]
} -result {1 1}

test post_wake-2.1 {EN that never rises fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 1.0 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: EN never rises*}

test post_wake-2.2 {fewer than 3 cycles after EN + 5 us fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 13.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake 1 (EN at 13.05 us): 2 whole cycles end after EN + 5 us, fewer than 3*}

test post_wake-2.3 {no start-up file fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    failure post_wake.tcl $dir
} -match glob -result {*no file wake_start_*.dat*}

test post_wake-2.4 {no slope file fails} -body {
    set dir [newcase]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*no file wake_slope_*.dat*}

test post_wake-2.5 {I1 still rising at the end of the file fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 10e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_start_a.dat: *not settled*}

test post_wake-2.6 {an event in the last 10% of the file fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 9.5e-6 0.1e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*last 10% of the file*}

test post_wake-2.7 {an event signal that never moves fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6 1.2 1.2
    failure post_wake.tcl $dir
} -match glob -result {*ev never moves*}

test post_wake-2.8 {I1 that stays at 0 fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 0.0
    failure post_wake.tcl $dir
} -match glob -result {*final value is 0*}

test post_wake-2.9 {a garbled start-up file fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA
    set f [open [file join $dir wake_start_a.dat] w]
    puts $f " time i1 ev\n 0.0 0.0 0.0\n 1e-6 -- 1.2\n"
    close $f
    failure post_wake.tcl $dir
} -match glob -result {*non-numeric field '--'*}

test post_wake-2.10 {a garbled slope file fails} -body {
    set dir [newcase]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [open [file join $dir wake_slope_a.dat] w]
    puts $f " time islope clk en hold\n 0.0 0.0 0.0 0.0 1.2\n 1e-6 0.0 1.2 x 1.2\n"
    close $f
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: *non-numeric field 'x'*}

test post_wake-2.11 {a slope file without HOLD fails} -body {
    set dir [newcase]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set data [empas::wrdata::read [file join $dir wake_start_a.dat]]
    set T [dict get $data time]
    empas::wrdata::write [file join $dir wake_slope_a.dat] {time islope clk en} \
        [list $T [dict get $data i1] [dict get $data ev] [dict get $data ev]]
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: *no column hold*}

test post_wake-2.12 {HOLD that never moves fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA 1 30e-6
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: HOLD never moves*}

test post_wake-2.13 {HOLD released before EN rises fails} -body {
    set dir [newcase]
    wake_slope_file [file join $dir wake_slope_a.dat] 3.05e-6 $slopesA 0 1.005e-6
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: wake 1 (EN at 3.05 us): HOLD is low when EN rises*}

test post_wake-2.14 {HOLD that falls before EN and rises again after it, never falling, fails} -body {
    set dir [newcase]
    set path [file join $dir wake_slope_a.dat]
    wake_slope_file $path 3.05e-6 $slopesA 0 1.005e-6
    set data [empas::wrdata::read $path]
    set H {}
    foreach t [dict get $data time] h [dict get $data hold] {
        lappend H [expr {$t >= 3.0e-6 ? 1.2 : $h}]
    }
    dict set data hold $H
    empas::wrdata::write $path [dict keys $data] [dict values $data]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: wake 1 (EN at 3.05 us): HOLD never falls after EN*}

# Two wakes in one file: EN rises at 3.05 us, falls at 15.5 us (a 300 ns power-down) and rises
# again at 15.8 us; HOLD falls at 6.305 us (3.255 us after EN) and 19.305 us (3.505 us after
# the second EN), each after the fourth edge. Wake 1 judges cycles 7 to 14 (ending 8.3 to 15.3
# us) against cycle 14 (40.25 A/s), its peak's span 3.05 to 8.3 us holds cycle 6; wake 2 judges
# cycles 20 to 28 (ending 21.3 to 29.3 us) against cycle 28 (20.0 A/s, so a wake judged against
# the other's final slope is ~100% off), its peak's span 15.8 to 21.3 us holds cycle 19. Cycle
# 15, cut by the power-down, and the held cycles 16 to 18 carry no current: judged in either
# wake, they would read 100%.
proc two_slopes {e7 e8 p6 e20 e21 p19} {
    set s1 40.25
    set s2 20.0
    set d [dict create 6 [expr {$s1 * (1 + $p6)}] 7 [expr {$s1 * (1 + $e7)}] \
        8 [expr {$s1 * (1 + $e8)}] 19 [expr {$s2 * (1 + $p19)}] 20 [expr {$s2 * (1 + $e20)}] \
        21 [expr {$s2 * (1 + $e21)}]]
    for {set k 9} {$k <= 14} {incr k} {
        dict set d $k $s1
    }
    for {set k 22} {$k <= 28} {incr k} {
        dict set d $k $s2
    }
    return $d
}
set two_wakes {{3.05e-6 15.5e-6 ""} {15.8e-6 "" ""}}

test post_wake-3.1 {two wakes: the worse error in the first, the worse peak in the second} -body {
    set dir [newcase]
    wakes_slope_file [file join $dir wake_slope_a.dat] $two_wakes \
        [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.30]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f err_pct] 1.5 1e-6] [near [dict get $f wake_peak_pct] 130.0 1e-6] \
        [near [dict get $f release_us] 3.505 1e-6] [dict get $f release_edge]
} -result {1 1 1 4}

test post_wake-3.2 {two wakes: the worse error in the second, the worse peak in the first} -body {
    set dir [newcase]
    wakes_slope_file [file join $dir wake_slope_a.dat] $two_wakes \
        [two_slopes 0.012 -0.005 0.30 0.015 -0.008 0.10]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f err_pct] 1.5 1e-6] [near [dict get $f wake_peak_pct] 130.0 1e-6] \
        [near [dict get $f release_us] 3.505 1e-6] [dict get $f release_edge]
} -result {1 1 1 4}

test post_wake-3.3 {two wakes, each judged on its own: the log gives each its figures} -body {
    set dir [newcase]
    wakes_slope_file [file join $dir wake_slope_a.dat] $two_wakes \
        [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.30]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set out [output post_wake.tcl $dir]
    set r {}
    foreach k {1 2} {
        regexp "wake_slope_a.dat wake $k en_us (\\S+) release_at_us (\\S+) release_edge (\\d+) cycles (\\d+) final_ua_per_us (\\S+) settled_peak_ua \\S+ settled_end_ua \\S+ err_pct (\\S+) wake_peak_pct (\\S+)" \
            $out - en rel edge n fin err pk
        lappend r $en [format %.3f $rel] $edge $n [format %.2f $fin] [format %.2f $err] \
            [format %.1f $pk]
    }
    set r
} -result {3.05 6.305 4 8 40.25 1.50 110.0 15.8 19.305 4 9 20.00 1.20 130.0}

test post_wake-3.4 {the second wake released at its fifth edge: the later release} -body {
    set dir [newcase]
    wakes_slope_file [file join $dir wake_slope_a.dat] {{3.05e-6 15.5e-6 ""} {15.8e-6 "" 20.305e-6}} \
        [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.0]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    set f [figures post_wake.tcl $dir]
    list [near [dict get $f release_us] 4.505 1e-6] [dict get $f release_edge] \
        [near [dict get $f err_pct] 1.5 1e-6] [near [dict get $f wake_peak_pct] 110.0 1e-6]
} -result {1 5 1 1}

test post_wake-4.1 {a second wake with fewer than 3 judged cycles fails} -body {
    set dir [newcase]
    wakes_slope_file [file join $dir wake_slope_a.dat] {{3.05e-6 23.5e-6 ""} {23.8e-6 "" ""}} \
        [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.30]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: wake 2 (EN at 23.8 us): 1 whole cycles end after EN + 5 us, fewer than 3*}

test post_wake-4.2 {HOLD low when the second EN rises fails} -body {
    set dir [newcase]
    set path [file join $dir wake_slope_a.dat]
    wakes_slope_file $path $two_wakes [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.30]
    set data [empas::wrdata::read $path]
    set H {}
    foreach t [dict get $data time] h [dict get $data hold] {
        lappend H [expr {$t >= 15.0e-6 && $t < 19.305e-6 ? 0.0 : $h}]
    }
    dict set data hold $H
    empas::wrdata::write $path [dict keys $data] [dict values $data]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: wake 2 (EN at 15.8 us): HOLD is low when EN rises*}

test post_wake-4.3 {HOLD that never falls in the second wake fails} -body {
    set dir [newcase]
    wakes_slope_file [file join $dir wake_slope_a.dat] {{3.05e-6 15.5e-6 ""} {15.8e-6 "" 40e-6}} \
        [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.30]
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: wake 2 (EN at 15.8 us): HOLD never falls after EN*}

test post_wake-4.4 {a second wake's file cut short (a garbled row) fails} -body {
    set dir [newcase]
    set path [file join $dir wake_slope_a.dat]
    wakes_slope_file $path $two_wakes [two_slopes 0.015 -0.008 0.10 0.012 -0.005 0.30]
    set f [open $path a]
    puts $f " 3.0e-05 1e-06 0.0 1.2"
    close $f
    wake_start_file [file join $dir wake_start_a.dat] 1e-6 0.3e-6 10e-6
    failure post_wake.tcl $dir
} -match glob -result {*wake_slope_a.dat: *}

file delete -force $tmp
cleanupTests
