# Tests of benches/gen_servo_core.tcl: the servo bench's opened core is the core itself, with only
# the OTA's output renamed, and the committed benches/servo_core.spice is the generator's output.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set gen [file join $root benches gen_servo_core.tcl]
set tclsh [info nameofexecutable]

proc slurp {path} {
    set f [open $path r]; set s [read $f]; close $f; return $s
}
proc tmpfile {name} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] empas_servo_core_[pid]]
    file mkdir $d
    return [file join $d $name]
}

test servo_core-1.1 {the committed file equals the generator's output} -body {
    set out [tmpfile fresh.spice]
    exec $tclsh $gen $out
    string equal [slurp $out] [slurp [file join $root benches servo_core.spice]]
} -result 1

test servo_core-1.2 {only the OTA instance line and the subcircuit lines differ from the core} -body {
    set out [tmpfile diff.spice]
    exec $tclsh $gen $out
    set a [split [slurp [file join $root circuits empas_core.spice]] \n]
    set b [lrange [split [slurp $out] \n] 2 end]
    set diff {}
    foreach x $a y $b {
        if {$x ne $y} { lappend diff [lindex [regexp -all -inline {\S+} $y] 0] }
    }
    set diff
} -result {.subckt XOTA .ends}

test servo_core-1.3 {the OTA drives VGO and the quad still takes VG} -body {
    set out [tmpfile ports.spice]
    exec $tclsh $gen $out
    set s [slurp $out]
    list [regexp -line {^XOTA\s+AVDD AVSS X VREF VGO } $s] \
         [regexp -line {^XQUAD\s+AVDD AVSS VG X } $s] \
         [regexp -line {^\.subckt empas_core_servo .* HOLD VGO VG$} $s]
} -result {1 1 1}

test servo_core-2.1 {a core without the OTA line is refused} -body {
    set src [tmpfile bad_core.spice]
    set f [open $src w]
    puts $f ".subckt empas_core A B\n.ends empas_core"
    close $f
    # run a copy of the generator against the bad core by pointing it at a tree holding it
    set tree [file dirname $src]
    file mkdir [file join $tree circuits] [file join $tree benches]
    file copy -force $src [file join $tree circuits empas_core.spice]
    file copy -force $gen [file join $tree benches gen_servo_core.tcl]
    catch {exec $tclsh [file join $tree benches gen_servo_core.tcl] [file join $tree out.spice]} msg
    string match "*expected one empas_core subcircuit and one XOTA line*" $msg
} -result 1

file delete -force [file dirname [tmpfile x]]
cleanupTests
