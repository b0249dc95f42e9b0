# EMPAS measurement tests: runs every tests/*.test, each in its own tclsh, and ends with one
# line `N passed, N failed` (then `, N skipped` if any were). Exit status 1 if any failed.
# A file that ends without tcltest's summary line, or exits with an error, counts as failed.
#
#     tclsh tests/all.tcl

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
array set total {passed 0 failed 0 skipped 0}

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set summary 0
    set status [catch {exec $tclsh $file 2>@1} out opts]
    foreach line [split $out \n] {
        if {[regexp {^[^:]+:\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)} \
                $line - n passed skipped failed]} {
            incr total(passed) $passed
            incr total(failed) $failed
            incr total(skipped) $skipped
            set summary 1
        }
        if {[string trim $line] ne ""} {
            puts $line
        }
    }
    if {$status && [lindex [dict get $opts -errorcode] 0] ne "NONE"} {
        puts "$name: exited with an error ([dict get $opts -errorcode])"
        incr total(failed)
    } elseif {!$summary} {
        puts "$name: ended without a summary line"
        incr total(failed)
    }
}

set closing "$total(passed) passed, $total(failed) failed"
if {$total(skipped)} {
    append closing ", $total(skipped) skipped"
}
puts $closing
exit [expr {$total(failed) > 0}]
