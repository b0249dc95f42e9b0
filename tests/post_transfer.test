# End-to-end tests of meas/post_transfer.tcl on synthetic transfer.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]
source [file join $root tests synth.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-transfer]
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


# The grid: slope 17.5 A/s per volt of dV, the point at 1.4 V raised by d = 0.35 A/s, earlier
# cycles of each plateau at half slope (the measured cycle is the second-to-last), the last
# cycle off by a known fraction at two points (settling), bows at 0.5 V and 2.3 V (ramp
# linearity), two clamp points and one point at 0.2 V outside the linearity span.
set k 17.5
set d 0.35
set grid [list \
    [list 1.8 2.3 [list 4.4 4.4 8.75 [expr {8.75 * 1.002}]] 1e-6] \
    [list 1.4 2.8 [list 12.4 12.4 24.85 [expr {24.85 * 1.004}]]] \
    [list 1.8 1.675 {0.05 0.05 0.05}] \
    [list 1.0 3.3 {20.0 20.0 40.25 40.25} 0.5e-6] \
    [list 1.8 2.0 {100.0 100.0 100.0}] \
    [list 1.4 1.2 {0.02 0.02 0.02}] \
]

# The grid's known figures. Bowed ramps: the window holds n = 161 samples, symmetric about
# its centre, so its ends lie 0.16*a*(1 - (n+1)/(3(n-1))) from the line; peaks sit at 0.98 us.
proc peak {s a} {expr {($s - $a / 1e-6) * 0.98e-6 + $a * 0.98 ** 2}}
set peak_fs [peak 40.25 0.5e-6]
set want [dict create \
    lin_pctfs [expr {100.0 * (2 * $d / 3) / ($k * 2.3 + $d / 3)}] \
    tlin_pct [expr {100.0 * 0.16 * 1e-6 * (1 - 162.0 / 480) / [peak 8.75 1e-6]}] \
    ineg_pctfs [expr {100.0 * [peak 0.05 0] / $peak_fs}] \
    settle_pct [expr {100.0 * 24.85 * 0.004 / 40.25}] \
    fs_ua [expr {$peak_fs * 1e6}] \
    points 6]

# check FIGS: each figure against the grid's known value, as {name ok} pairs.
proc check {figs} {
    set out {}
    foreach name {lin_pctfs tlin_pct ineg_pctfs settle_pct fs_ua points} {
        set tol [expr {$name eq "tlin_pct" ? 1e-2 : 1e-3}]
        lappend out $name [near [dict get $figs $name] [dict get $::want $name] $tol]
    }
    return $out
}

test post_transfer-1.1 {the grid: every figure at its known value} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] $grid 0.5e-6
    check [figures post_transfer.tcl $dir]
} -result {lin_pctfs 1 tlin_pct 1 ineg_pctfs 1 settle_pct 1 fs_ua 1 points 1}

test post_transfer-1.2 {the grid in reverse order: the worst points last instead of first} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] [lreverse $grid] 0.5e-6
    check [figures post_transfer.tcl $dir]
} -result {lin_pctfs 1 tlin_pct 1 ineg_pctfs 1 settle_pct 1 fs_ua 1 points 1}

test post_transfer-1.3 {1 us ramps between the plateaus} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] $grid 1e-6
    check [figures post_transfer.tcl $dir]
} -result {lin_pctfs 1 tlin_pct 1 ineg_pctfs 1 settle_pct 1 fs_ua 1 points 1}

test post_transfer-1.4 {the known values are the ones a factor of 2 would miss} -body {
    # guards the expectations themselves: each is a plain number well away from zero
    list [format %.4f [dict get $want lin_pctfs]] [format %.4f [dict get $want tlin_pct]] \
        [format %.4f [dict get $want ineg_pctfs]] [format %.4f [dict get $want settle_pct]] \
        [format %.3f [dict get $want fs_ua]]
} -result {0.5780 1.2390 0.1243 0.2470 39.435}

test post_transfer-1.5 {a log line per plateau, none in the figures' form} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] $grid 0.5e-6
    set out [output post_transfer.tcl $dir]
    list [llength [regexp -all -inline -line {^point vin \S+ vout \S+ dv } $out]] \
        [regexp -line {^point vin 1 vout 3.3 dv 2.3 .*slope_ua_per_us 40.25 check_ua_per_us 40.25 } $out] \
        [llength [regexp -all -inline -line { = } $out]]
} -result {6 1 6}

test post_transfer-1.6 {two full-scale plateaus: the FS peak is their mean} -body {
    set dir [newcase]
    set g [linsert $grid 2 [list 1.0 3.3 {20.0 20.0 42.25 42.25} 0.5e-6]]
    plateaus_file [file join $dir transfer.dat] $g 0.5e-6
    set f [figures post_transfer.tcl $dir]
    near [dict get $f fs_ua] [expr {0.5e6 * ([peak 40.25 0.5e-6] + [peak 42.25 0.5e-6])}] 1e-4
} -result 1

test post_transfer-1.7 {a glitch after each edge: FS and tlin from the ramp's end, the clamp point counts it} -body {
    # 0.2 uA for 4 ns after every edge (one sample, 5 ns after it, on the clamp point's ramp of
    # 0.05 A/s): 4 times the clamp point's ramp, 0.5% of FS; the FS peak, the slopes and tlin
    # (its window starts at 10% of the cycle) do not see it
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] $grid 0.5e-6 {time islope vin vout clk} 0.2e-6
    set f [figures post_transfer.tcl $dir]
    set ::want [dict replace $::want ineg_pctfs [expr {100.0 * (0.2e-6 + 0.05 * 5e-9) / $peak_fs}]]
    set r [check $f]
    set ::want [dict replace $::want ineg_pctfs [expr {100.0 * [peak 0.05 0] / $peak_fs}]]
    set r
} -result {lin_pctfs 1 tlin_pct 1 ineg_pctfs 1 settle_pct 1 fs_ua 1 points 1}

test post_transfer-2.1 {no full-scale plateau fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] [lreplace $grid 3 3] 0.5e-6
    failure post_transfer.tcl $dir
} -match glob -result {*no plateau at VOUT - VIN = 2.3 V*}

test post_transfer-2.2 {a plateau of 2 whole cycles fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] [lreplace $grid 4 4 {1.8 2.0 {100.0 100.0}}] 0.5e-6
    failure post_transfer.tcl $dir
} -match glob -result {*holds 2 whole cycles, fewer than 3*}

test post_transfer-2.3 {fewer than 3 distinct dV in 0.5 to 2.3 V fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] [lreplace $grid 1 1] 0.5e-6
    failure post_transfer.tcl $dir
} -match glob -result {*2 distinct VOUT - VIN values*fewer than 3*}

test post_transfer-2.4 {no plateau at 0.5 V for the ramp linearity fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] \
        [lreplace $grid 0 0 {1.0 2.9 {10 10 33.25 33.25}}] 0.5e-6
    failure post_transfer.tcl $dir
} -match glob -result {*no plateau at VOUT - VIN = 0.5 V*}

test post_transfer-2.5 {no clamp point fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] [lreplace [lreplace $grid 5 5] 2 2] 0.5e-6
    failure post_transfer.tcl $dir
} -match glob -result {*no plateau with VOUT below VIN*}

test post_transfer-2.6 {missing file fails} -body {
    failure post_transfer.tcl [newcase]
} -match glob -result {*no file*transfer.dat*}

test post_transfer-2.7 {a non-numeric field fails} -body {
    set dir [newcase]
    set path [file join $dir transfer.dat]
    plateaus_file $path $grid 0.5e-6
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set lines [lreplace $lines 500 500 [string map {e-0 x-0} [lindex $lines 500]]]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    failure post_transfer.tcl $dir
} -match glob -result {*line 501: non-numeric field*}

test post_transfer-2.8 {a ragged row fails} -body {
    set dir [newcase]
    set path [file join $dir transfer.dat]
    plateaus_file $path $grid 0.5e-6
    set f [open $path a]; puts $f " 1.00000000e-04 0.0"; close $f
    failure post_transfer.tcl $dir
} -match glob -result {*2 fields, the header names 5*}

test post_transfer-2.9 {a missing column fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir transfer.dat] $grid 0.5e-6 {time islope vin vout}
    failure post_transfer.tcl $dir
} -match glob -result {*no column clk*}

test post_transfer-2.10 {SIGNOFF_DIR unset fails} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    set rc [catch {exec [info nameofexecutable] [file join $root meas post_transfer.tcl]} out]
    list $rc $out
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

file delete -force $tmp
cleanupTests
