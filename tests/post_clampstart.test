# End-to-end tests of meas/post_clampstart.tcl on synthetic clampstart_ic_*.dat and
# clampstart_pd_*.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-clampstart]
file mkdir $tmp
set case 0

proc newcase {} {
    set dir [file join $::tmp case[incr ::case]]
    file mkdir $dir
    return $dir
}

# figures DIR: runs the post script on DIR; the dict of its figures, or an error with its output.
proc figures {dir} {
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec [info nameofexecutable] [file join $::root meas post_clampstart.tcl] 2>@1} out]} {
        error "post_clampstart.tcl failed: $out"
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

# failure DIR: the message of a run that must fail: non-zero exit and no figure printed.
proc failure {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set rc [catch {exec [info nameofexecutable] [file join $::root meas post_clampstart.tcl]} out opts]
    if {!$rc || [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        return "NOT FAILED: $out"
    }
    if {[regexp -line {^\w+ = } $out]} {
        return "FIGURE PRINTED: $out"
    }
    return $out
}

# start_file PATH TEV TAU FINAL EV0 EV1 ?SPAN?: 0 to SPAN (default 20 us) every 5 ns; ev steps
# from EV0 to EV1 at TEV over 10 ns; i1v is 1 mV until TEV, then FINAL*(1 - exp(-(t - TEV)/TAU))
# (at least 1 mV).
proc start_file {path tev tau final ev0 ev1 {span 20e-6}} {
    set T {}; set V {}; set E {}
    set n [expr {int(round($span / 5e-9))}]
    for {set j 0} {$j <= $n} {incr j} {
        set t [expr {$j * 5e-9}]
        lappend T $t
        lappend V [expr {$t <= $tev ? 1e-3 : max(1e-3, $final * (1 - exp(-($t - $tev) / $tau)))}]
        set x [expr {min(1.0, max(0.0, ($t - $tev) / 10e-9))}]
        lappend E [expr {$ev0 + ($ev1 - $ev0) * $x}]
    }
    empas::wrdata::write $path {time i1v ev} [list $T $V $E]
}

# the settling time of the first-order start into a 2% band: tau ln 50
set ln50 [expr {log(50.0)}]

test post_clampstart-1.1 {held starts (ev falling) and a power-down (ev rising): the worst of each} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.07 1 0
    start_file [file join $dir clampstart_ic_hi0.dat] 3e-6 0.2e-6 0.75 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.07 0 1.2
    start_file [file join $dir clampstart_pd_hi.dat] 1.3e-6 0.1e-6 0.75 0 1.2
    set f [figures $dir]
    list [near [dict get $f start_us] [expr {1.0 * $ln50}] 0.01] \
        [near [dict get $f short_pd_us] [expr {0.4 * $ln50}] 0.01]
} -result {1 1}

test post_clampstart-1.2 {the worst is picked whichever file holds it} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 0.2e-6 0.07 1 0
    start_file [file join $dir clampstart_ic_hi0.dat] 3e-6 1.5e-6 0.75 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.1e-6 0.07 0 1.2
    start_file [file join $dir clampstart_pd_hi.dat] 1.3e-6 0.3e-6 0.75 0 1.2
    set f [figures $dir]
    list [near [dict get $f start_us] [expr {1.5 * $ln50}] 0.01] \
        [near [dict get $f short_pd_us] [expr {0.3 * $ln50}] 0.01]
} -result {1 1}

test post_clampstart-1.3 {the time counts from the event, not from the file's start} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 8e-6 0.5e-6 0.07 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 5e-6 0.5e-6 0.07 0 1.2
    set f [figures $dir]
    list [near [dict get $f start_us] [expr {0.5 * $ln50}] 0.01] \
        [near [dict get $f short_pd_us] [expr {0.5 * $ln50}] 0.01]
} -result {1 1}

test post_clampstart-1.4 {a clamp still off at the end of a held start counts as event to end} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.0 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.07 0 1.2
    set f [figures $dir]
    near [dict get $f start_us] 17.0 0.001
} -result 1

test post_clampstart-2.1 {a clamp off at the end after a power-down fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.07 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.0 0 1.2
    failure $dir
} -match glob -result {*clampstart_pd_lo.dat: the clamp is off at the end*}

test post_clampstart-2.2 {no power-down file fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.07 1 0
    failure $dir
} -match glob -result {*no file clampstart_pd_*.dat*}

test post_clampstart-2.3 {no held-start file fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.07 0 1.2
    failure $dir
} -match glob -result {*no file clampstart_ic_*.dat*}

test post_clampstart-2.4 {an event signal that never moves fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.07 1 1
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.07 0 1.2
    failure $dir
} -match glob -result {*clampstart_ic_lo0.dat: the event signal ev never moves*}

test post_clampstart-2.5 {an event in the last 10% of the file fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 19e-6 0.1e-6 0.07 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.07 0 1.2
    failure $dir
} -match glob -result {*clampstart_ic_lo0.dat: the event at 19 us falls in the last 10%*}

test post_clampstart-2.6 {a start not settled within the file fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 8e-6 0.07 1 0
    start_file [file join $dir clampstart_pd_lo.dat] 1.3e-6 0.4e-6 0.07 0 1.2
    failure $dir
} -match glob -result {*clampstart_ic_lo0.dat: not settled: i1v is * in the last 10% of the file*}

test post_clampstart-2.7 {a file without the ev column fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.07 1 0
    empas::wrdata::write [file join $dir clampstart_pd_lo.dat] {time i1v} {{0 1e-6 2e-6} {0 0.07 0.07}}
    failure $dir
} -match glob -result {*clampstart_pd_lo.dat:*ev*}

test post_clampstart-2.8 {a garbled file fails} -body {
    set dir [newcase]
    start_file [file join $dir clampstart_ic_lo0.dat] 3e-6 1e-6 0.07 1 0
    set f [open [file join $dir clampstart_pd_lo.dat] w]
    puts $f " time i1v ev\n 0 0.07 x"
    close $f
    failure $dir
} -match glob -result {*clampstart_pd_lo.dat:*}

file delete -force $tmp
cleanupTests
