# End-to-end tests of meas/post_servo.tcl on synthetic servo_*.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]
source [file join $root meas ac.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-servo]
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
set pi [expr {acos(-1.0)}]

# servo_file PATH A0 FD FP ?SIGN?: a servo file of the loop T = SIGN*A0/((1+s/wd)(1+s/wp)),
# 1 Hz to 1 GHz at 40 points a decade, seen through a complex impedance ratio
# a = Zs/Zl = 0.05 + j*f/200 kHz at the break: Tv = T(1+a) + a, Ti = T(1+1/a) + 1/a.
proc servo_file {path a0 fd fp {sign 1}} {
    set cols {{} {} {} {} {}}
    for {set i 0} {$i <= 360} {incr i} {
        set f [expr {10.0 ** ($i / 40.0)}]
        set t [empas::ac::cdiv [list [expr {$sign * $a0}] 0.0] \
            [empas::ac::cmul [list 1.0 [expr {$f / $fd}]] [list 1.0 [expr {$f / $fp}]]]]
        set a [list 0.05 [expr {$f / 2e5}]]
        set ia [empas::ac::cdiv {1.0 0.0} $a]
        set tv [empas::ac::cadd [empas::ac::cmul $t [empas::ac::cadd {1.0 0.0} $a]] $a]
        set ti [empas::ac::cadd [empas::ac::cmul $t [empas::ac::cadd {1.0 0.0} $ia]] $ia]
        set row [list $f {*}$tv {*}$ti]
        set new {}
        foreach c $cols v $row {
            lappend c $v
            lappend new $c
        }
        set cols $new
    }
    empas::wrdata::write $path {frequency tv_re tv_im ti_re ti_im} $cols
}

# two_pole A0 FD FP: the analytic {pm_deg fc_hz} of that loop (see ac.test).
proc two_pole {a0 fd fp} {
    set A [expr {1.0 / ($fd * $fd * $fp * $fp)}]
    set B [expr {1.0 / ($fd * $fd) + 1.0 / ($fp * $fp)}]
    set C [expr {$a0 * $a0 - 1.0}]
    set fc [expr {sqrt(2.0 * $C / ($B + sqrt($B * $B + 4.0 * $A * $C)))}]
    return [list [expr {180.0 - (atan($fc / $fd) + atan($fc / $fp)) * 180.0 / $::pi}] $fc]
}

# Loop A: 65.5 deg at 0.91 MHz; loop B: 34.9 deg at 0.57 MHz; loop C: 80.7 deg at 99 kHz.
lassign [two_pole 1e4 100 2e6] pmA fcA
lassign [two_pole 1e4 100 0.4e6] pmB fcB
lassign [two_pole 1e3 100 0.6e6] pmC fcC

test post_servo-1.1 {one file: its phase margin and crossover} -body {
    set dir [newcase]
    servo_file [file join $dir servo_1.dat] 1e4 100 2e6
    set f [figures post_servo.tcl $dir]
    list [expr {abs([dict get $f pm_deg] - $pmA) < 0.02}] [near [dict get $f fc_min_hz] $fcA 1e-3] \
        [near [dict get $f fc_max_hz] $fcA 1e-3] [format %.1f $pmA]
} -result {1 1 1 65.5}

test post_servo-1.2 {three files, the worst last: lowest PM, crossover range} -body {
    set dir [newcase]
    servo_file [file join $dir servo_1.dat] 1e4 100 2e6
    servo_file [file join $dir servo_2.dat] 1e3 100 0.6e6
    servo_file [file join $dir servo_3.dat] 1e4 100 0.4e6
    set f [figures post_servo.tcl $dir]
    list [expr {abs([dict get $f pm_deg] - $pmB) < 0.02}] [near [dict get $f fc_min_hz] $fcC 1e-3] \
        [near [dict get $f fc_max_hz] $fcA 1e-3]
} -result {1 1 1}

test post_servo-1.3 {three files, the worst first} -body {
    set dir [newcase]
    servo_file [file join $dir servo_1.dat] 1e4 100 0.4e6
    servo_file [file join $dir servo_2.dat] 1e3 100 0.6e6
    servo_file [file join $dir servo_3.dat] 1e4 100 2e6
    set f [figures post_servo.tcl $dir]
    list [expr {abs([dict get $f pm_deg] - $pmB) < 0.02}] [near [dict get $f fc_min_hz] $fcC 1e-3] \
        [near [dict get $f fc_max_hz] $fcA 1e-3]
} -result {1 1 1}

test post_servo-1.4 {a log line per file, in dictionary order (servo_10 after servo_2)} -body {
    set dir [newcase]
    foreach n {1 2 10} {
        servo_file [file join $dir servo_$n.dat] 1e4 100 2e6
    }
    set out [output post_servo.tcl $dir]
    regexp -all -inline -line {^servo \S+} $out
} -result {{servo servo_1.dat} {servo servo_2.dat} {servo servo_10.dat}}

test post_servo-2.1 {a loop of the wrong sign among good ones fails} -body {
    set dir [newcase]
    servo_file [file join $dir servo_1.dat] 1e4 100 2e6
    servo_file [file join $dir servo_2.dat] 1e4 100 2e6 -1
    failure post_servo.tcl $dir
} -match glob -result {*servo_2.dat: *not positive at the lowest frequency*}

test post_servo-2.2 {a loop that never crosses 1 fails} -body {
    set dir [newcase]
    servo_file [file join $dir servo_1.dat] 1e12 100 1e12
    failure post_servo.tcl $dir
} -match glob -result {*never falls below 1*}

test post_servo-2.3 {no servo file fails} -body {
    failure post_servo.tcl [newcase]
} -match glob -result {*no file servo_*.dat*}

test post_servo-2.4 {a ragged row fails} -body {
    set dir [newcase]
    set path [file join $dir servo_1.dat]
    servo_file $path 1e4 100 2e6
    set f [open $path a]; puts $f " 2e9 1.0 0.0 1.0"; close $f
    failure post_servo.tcl $dir
} -match glob -result {*4 fields, the header names 5*}

test post_servo-2.5 {a missing column fails} -body {
    set dir [newcase]
    empas::wrdata::write [file join $dir servo_1.dat] {frequency tv_re tv_im ti_re} \
        {{1 10 100} {10 1 0.1} {0 0 0} {10 1 0.1}}
    failure post_servo.tcl $dir
} -match glob -result {*no column ti_im*}

file delete -force $tmp
cleanupTests
