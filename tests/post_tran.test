# End-to-end tests of meas/post_tran.tcl on synthetic tran.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]
source [file join $root tests synth.tcl]

# tranfile PATH PLATEAUS RAMP ?GLITCH?: plateaus_file with the tran deck's columns.
proc tranfile {path plateaus ramp {glitch 0.0}} {
    plateaus_file $path $plateaus $ramp {time islope vin vout clk i1} $glitch
}

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-tran]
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


# A short transient with 1 us edges: 1.2 V, then full scale (8 whole cycles: three early ones,
# then five whose slopes are 40.25 A/s times 1, 1.01, 0.99, 1.02, 0.98), then 0.5 V. Peaks sit
# at 0.98 us into each cycle: the mean of the last five is 40.25*0.98 uA, their spread 4%.
set s 40.25
set fs [list 1.0 3.3 [list 20.0 30.0 35.0 $s [expr {$s * 1.01}] [expr {$s * 0.99}] \
    [expr {$s * 1.02}] [expr {$s * 0.98}]]]
set run [list {1.4 2.6 {21.0 21.0 21.0 21.0}} $fs {1.8 2.3 {8.75 8.75 8.75}}]

test post_tran-1.1 {full-scale peak: mean of the last 5 cycles' peaks, their spread, peak/I1} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] $run 1e-6
    set f [figures post_tran.tcl $dir]
    list [near [dict get $f ipk_fs_ua] [expr {$s * 0.98}] 1e-4] \
        [near [dict get $f ipk_spread_pct] 4.0 1e-3] \
        [near [dict get $f pk_i1] [expr {$s * 0.98 / 10.0}] 1e-4] [dict size $f]
} -result {1 1 1 3}

test post_tran-1.2 {full scale first in the transient} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] [lreverse $run] 1e-6
    set f [figures post_tran.tcl $dir]
    list [near [dict get $f ipk_fs_ua] [expr {$s * 0.98}] 1e-4] \
        [near [dict get $f ipk_spread_pct] 4.0 1e-3]
} -result {1 1}

test post_tran-1.3 {two full-scale plateaus: the last one is measured} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] [linsert $run end {1.0 3.3 {30 30 30 30 30 30}}] 1e-6
    set f [figures post_tran.tcl $dir]
    list [near [dict get $f ipk_fs_ua] [expr {30 * 0.98}] 1e-4] [near [dict get $f ipk_spread_pct] 0 1e-6]
} -result {1 1}

test post_tran-1.4 {log lines: the plateaus and the five cycles, none in the figures' form} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] $run 1e-6
    set out [output post_tran.tcl $dir]
    list [llength [regexp -all -inline -line {^plateau vin } $out]] \
        [llength [regexp -all -inline -line {^cycle start_us \S+ peak_ua \S+ i1_ua 10$} $out]] \
        [llength [regexp -all -inline -line { = } $out]]
} -result {3 5 3}

test post_tran-1.5 {a glitch twice the ramp's height after each edge is not the peak} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] $run 1e-6 80e-6
    set f [figures post_tran.tcl $dir]
    list [near [dict get $f ipk_fs_ua] [expr {$s * 0.98}] 1e-4] \
        [near [dict get $f ipk_spread_pct] 4.0 1e-3]
} -result {1 1}

test post_tran-2.1 {a full-scale plateau of 4 whole cycles fails} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] [lreplace $run 1 1 {1.0 3.3 {40 40 40 40}}] 1e-6
    failure post_tran.tcl $dir
} -match glob -result {*holds 4 whole cycles, fewer than 5*}

test post_tran-2.2 {no full-scale plateau fails} -body {
    set dir [newcase]
    tranfile [file join $dir tran.dat] [lreplace $run 1 1] 1e-6
    failure post_tran.tcl $dir
} -match glob -result {*no plateau at VOUT - VIN = 2.3 V*}

test post_tran-2.3 {missing file fails} -body {
    failure post_tran.tcl [newcase]
} -match glob -result {*no file*tran.dat*}

test post_tran-2.4 {a non-numeric field fails} -body {
    set dir [newcase]
    set path [file join $dir tran.dat]
    tranfile $path $run 1e-6
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set lines [lreplace $lines 20 20 [regsub {\S+$} [lindex $lines 20] "1.2V"]]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    failure post_tran.tcl $dir
} -match glob -result {*non-numeric field '1.2V' in column i1*}

test post_tran-2.5 {a clock that never rises fails} -body {
    set dir [newcase]
    set path [file join $dir tran.dat]
    tranfile $path $run 1e-6
    set d [empas::wrdata::read $path]
    set n [llength [dict get $d time]]
    empas::wrdata::write $path {time islope vin vout clk} [list [dict get $d time] \
        [dict get $d islope] [dict get $d vin] [dict get $d vout] [lrepeat $n 0.0]]
    failure post_tran.tcl $dir
} -match glob -result {*0 rising clock edges*}

test post_tran-2.6 {a transient without the i1 column fails} -body {
    set dir [newcase]
    plateaus_file [file join $dir tran.dat] $run 1e-6 {time islope vin vout clk}
    failure post_tran.tcl $dir
} -match glob -result {*i1*}

test post_tran-2.7 {I1 at zero fails} -body {
    set dir [newcase]
    set path [file join $dir tran.dat]
    tranfile $path $run 1e-6
    set d [empas::wrdata::read $path]
    set n [llength [dict get $d time]]
    empas::wrdata::write $path {time islope vin vout clk i1} [list [dict get $d time] \
        [dict get $d islope] [dict get $d vin] [dict get $d vout] [dict get $d clk] [lrepeat $n 0.0]]
    failure post_tran.tcl $dir
} -match glob -result {*no clamp current*}

file delete -force $tmp
cleanupTests
