# End-to-end tests of meas/post_stopclk.tcl on synthetic stopclk.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-stopclk]
file mkdir $tmp
set case 0

proc newcase {} {
    set dir [file join $::tmp case[incr ::case]]
    file mkdir $dir
    return $dir
}

# figures DIR: runs meas/post_stopclk.tcl on DIR; the dict of its figures, or an error.
proc figures {dir} {
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec [info nameofexecutable] [file join $::root meas post_stopclk.tcl] 2>@1} out]} {
        error "post_stopclk.tcl failed: $out"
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
    set rc [catch {exec [info nameofexecutable] [file join $::root meas post_stopclk.tcl]} out opts]
    if {!$rc || [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        return "NOT FAILED: $out"
    }
    if {[regexp -line {^\w+ = } $out]} {
        return "FIGURE PRINTED: $out"
    }
    return $out
}

# The settled ramp: 40.25 A/s (40.25 uA/us) from each rising edge to 20 ns before the next, then
# a fall to 0 at the edge; its ramp end is 40.25 * 0.98 us = 39.445 uA.
set S 40.25
set PK [expr {$S * 0.98e-6}]

# stopclk_file PATH EDGES HIGH STOPS: 0 to 20.3 us every 5 ns. EDGES: the rising clock edges
# (s), each with a 1 ns rise to 1.2 V; the clock is high for 0.5 us after each edge, and over
# HIGH {t0 t1} as well (held high), with a 1 ns fall. ISLOPE ramps at S from each edge; in a
# cycle whose next edge is more than 1.5 us away it stops at the stop's hold level. STOPS: a dict
# from the stop's index (0 for the first long interval, 1 for the second) to a dict with
#   hold   the level held during the stop, in units of PK
#   spike  the level of a 10 ns spike 2 ns after the restart edge (units of PK; 0 for none)
#   slope  the first cycle's slope after the restart, in units of S
#   edge   the level of a 10 ns spike 5 ns after the last edge before the stop, which the peak
#          window (from the first missing edge) must leave out
proc stopclk_file {path edges high stops} {
    set T {}; set I {}; set C {}
    lassign $high h0 h1
    set n [llength $edges]
    for {set j 0} {$j <= 4060} {incr j} {
        set t [expr {$j * 5e-9}]
        # the last edge at or before t, and the next one
        set k -1
        for {set m 0} {$m < $n} {incr m} {
            if {[lindex $edges $m] <= $t} {set k $m}
        }
        set i 0.0
        set c 0.0
        if {$k >= 0} {
            set e [lindex $edges $k]
            set tau [expr {$t - $e}]
            set next [expr {$k + 1 < $n ? [lindex $edges $k+1] : 1.0}]
            # which stop this cycle is, or follows
            set stopidx -1; set after -1
            set s 0
            for {set m 0} {$m < $n - 1} {incr m} {
                if {[lindex $edges $m+1] - [lindex $edges $m] > 1.5e-6} {
                    if {$m == $k} {set stopidx $s}
                    if {$m + 1 == $k} {set after $s}
                    incr s
                }
            }
            set slope $::S
            if {$after >= 0} {
                set slope [expr {$::S * [dict get $stops $after slope]}]
            }
            if {$stopidx >= 0} {
                set i [expr {min($slope * $tau, [dict get $stops $stopidx hold] * $::PK)}]
                set g [dict get $stops $stopidx edge]
                if {$g > 0 && $tau >= 5e-9 && $tau < 15e-9} {
                    set i [expr {$g * $::PK}]
                }
            } elseif {$tau < $next - $e - 20e-9} {
                set i [expr {$slope * $tau}]
            } else {
                set i [expr {$slope * ($next - $e - 20e-9) * ($next - $e - $tau) / 20e-9}]
            }
            if {$after >= 0} {
                set g [dict get $stops $after spike]
                if {$g > 0 && $tau >= 2e-9 && $tau < 12e-9} {
                    set i [expr {$g * $::PK}]
                }
            }
            set hi [expr {$tau < 0.5e-6 || ($t >= $h0 && $t < $h1)}]
            set c [expr {$hi ? 1.2 : 0.0}]
            if {$tau < 1e-9} {set c [expr {1.2 * $tau / 1e-9}]}
            set tend [expr {$t >= $h0 && $t < $h1 + 1e-9 ? $h1 : $e + 0.5e-6}]
            if {$t >= $tend && $t < $tend + 1e-9} {set c [expr {1.2 * (1 - ($t - $tend) / 1e-9)}]}
        }
        lappend T $t; lappend I $i; lappend C $c
    }
    empas::wrdata::write $path {time islope clk} [list $T $I $C]
}

# The deck's clock: edges 0.2 to 3.2 us, held low to 9.2 us, edges 9.2 to 12.2 us, held high
# 12.2 to 17.7 us, edges 18.2 to 20.2 us.
set EDGES {0.2e-6 1.2e-6 2.2e-6 3.2e-6 9.2e-6 10.2e-6 11.2e-6 12.2e-6 18.2e-6 19.2e-6 20.2e-6}
set HIGH {12.2e-6 17.7e-6}

# Stop A: held at 1.15 PK, a restart spike to 1.20 PK, first slope +1.5%; stop B: held at
# 1.10 PK, no spike, first slope -0.8%. Both with a 1.30 PK spike after the last edge before the
# stop, outside the window. Worst: 120% and 1.5%.
set stopA {hold 1.15 spike 1.20 slope 1.015 edge 1.30}
set stopB {hold 1.10 spike 0 slope 0.992 edge 1.30}

test post_stopclk-1.1 {worse stop first} -body {
    set dir [newcase]
    stopclk_file [file join $dir stopclk.dat] $EDGES $HIGH [dict create 0 $stopA 1 $stopB]
    set f [figures $dir]
    list [near [dict get $f stop_peak_pct] 120.0 1e-4] [near [dict get $f restart_err_pct] 1.5 1e-3]
} -result {1 1}

test post_stopclk-1.2 {worse stop last} -body {
    set dir [newcase]
    stopclk_file [file join $dir stopclk.dat] $EDGES $HIGH [dict create 0 $stopB 1 $stopA]
    set f [figures $dir]
    list [near [dict get $f stop_peak_pct] 120.0 1e-4] [near [dict get $f restart_err_pct] 1.5 1e-3]
} -result {1 1}

test post_stopclk-1.3 {the larger slope error and the larger peak in different stops} -body {
    set dir [newcase]
    set a [dict replace $stopA slope 0.996]
    set b [dict replace $stopB slope 1.031]
    stopclk_file [file join $dir stopclk.dat] $EDGES $HIGH [dict create 0 $a 1 $b]
    set f [figures $dir]
    list [near [dict get $f stop_peak_pct] 120.0 1e-4] [near [dict get $f restart_err_pct] 3.1 1e-3]
} -result {1 1}

test post_stopclk-1.4 {no spike: the held level is the peak; a slope below the settled one} -body {
    set dir [newcase]
    set a [dict replace $stopA spike 0 slope 0.98]
    stopclk_file [file join $dir stopclk.dat] $EDGES $HIGH [dict create 0 $a 1 $stopB]
    set f [figures $dir]
    list [near [dict get $f stop_peak_pct] 115.0 1e-4] [near [dict get $f restart_err_pct] 2.0 1e-3]
} -result {1 1}

test post_stopclk-2.1 {a clock that never stops fails} -body {
    set dir [newcase]
    set edges {}
    for {set k 0} {$k <= 20} {incr k} {lappend edges [expr {0.2e-6 + $k * 1e-6}]}
    stopclk_file [file join $dir stopclk.dat] $edges {0 0} {}
    failure $dir
} -match glob -result {*never stops*}

test post_stopclk-2.2 {no file fails} -body {
    failure [newcase]
} -match glob -result {*no file*}

test post_stopclk-2.3 {a garbled file fails} -body {
    set dir [newcase]
    set f [open [file join $dir stopclk.dat] w]
    puts $f " time islope clk\n0 0 0\n1e-9 abc 0\n2e-9 0 0"
    close $f
    failure $dir
} -match glob -result {*wrdata*}

test post_stopclk-2.4 {a missing column fails} -body {
    set dir [newcase]
    empas::wrdata::write [file join $dir stopclk.dat] {time islope} [list {0 1e-9 2e-9} {0 0 0}]
    failure $dir
} -match glob -result {*clk*}

test post_stopclk-2.5 {no whole cycle after the restart fails} -body {
    set dir [newcase]
    stopclk_file [file join $dir stopclk.dat] {0.2e-6 1.2e-6 2.2e-6 3.2e-6 9.2e-6 9.7e-6} {0 0} \
        [dict create 0 $stopA]
    failure $dir
} -match glob -result {*not one period*}

file delete -force $tmp
cleanupTests
