# Tests of layout/merge_parallel.tcl: parallel fingers merged into one instance with m, their
# areas and perimeters kept on each net, names from the .ext file's plain labels, and inputs it
# cannot read refused.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set merge [file join $root layout merge_parallel.tcl]
set tclsh [info nameofexecutable]
set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] empas_merge_[pid]]
file mkdir $dir

proc slurp {path} {
    set f [open $path r]; set s [read $f]; close $f; return $s
}
proc spew {name text} {
    set p [file join $::dir $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
# run IN ?EXT?: merges IN against a two-port schematic, returns the instance lines of the output
proc run {in {ext ""}} {
    set sch [spew sch.spice ".subckt cell B A\n.ends\n"]
    set out [file join $::dir out.spice]
    file delete -force $out
    exec $::tclsh $::merge [spew in.spice $in] $out $sch {*}[expr {$ext eq "" ? {} : [list [spew in.ext $ext]]}]
    set lines {}
    foreach l [split [slurp $out] \n] {
        if {[regexp {^[XC.]} $l]} { lappend lines $l }
    }
    return $lines
}

set three {* test
.subckt flat A B
X0 n1 G A B sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=2u
X1 A G n1 B sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=2u
X2 n1 G A B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=2u
X3 n1 G A B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u
C0 n1 A 1.5f
C1 A 0 2f $ **FLOATING
.ends
}

test merge-1.1 {three equal fingers in two orientations become one instance with m=3; another width stays apart} -body {
    set l [run $three]
    list [llength $l] [lindex $l 0] [lindex [lindex $l 2] end-1]
} -result {6 {.subckt cell B A} m=1}

test merge-1.2 {the group's areas and perimeters are the fingers' means on its own drain and source} -body {
    set x [lindex [run $three] 1]
    # drain A (first by name): 3p + 2p + 1p = 6p, source n1: 1p + 1p (X1's drain) + 1p = 3p;
    # perimeters 18u and 12u
    list [lrange $x 0 5] [lrange $x 8 12]
} -result {{X0 A G n1 B sg13_hv_nmos} {ad=2e-12 as=1e-12 pd=6e-06 ps=4e-06 m=3}}

test merge-1.3 {every instance is marked as extracted} -body {
    lindex [lindex [run $three] 1] end
} -result pre_layout=0

test merge-1.4 {capacitors are copied, their nets by name, sorted; Magic's substrate comment dropped} -body {
    lrange [run $three] 3 4
} -result {{C0 0 A 2f} {C1 A n1 1.5f}}

test merge-1.5 {the output does not depend on the order of the input's lines} -body {
    set a [run $three]
    set lines [split $three \n]
    set b [run [join [list {*}[lrange $lines 0 1] {*}[lreverse [lrange $lines 2 end-2]] {*}[lrange $lines end-1 end]] \n]]
    expr {$a eq $b}
} -result 1

test merge-2.1 {a net with a plain label in the .ext file takes that name, separators become _} -body {
    set in [string map {n1 x.S1} $three]
    set l [run $in "equiv \"x.S1\" \"MID\"\nequiv \"G\" \"y/G\"\n"]
    lindex [lindex $l 1] 3
} -result MID

test merge-2.2 {without a label the separators become _} -body {
    set in [string map {n1 x.S1} $three]
    lindex [lindex [run $in] 1] 3
} -result x_S1

test merge-3.1 {a line it does not read fails} -body {
    run [string map {"C0 n1 A 1.5f" "R0 n1 A 10"} $three]
} -returnCodes error -match glob -result {*a line not read: R0*}

test merge-3.2 {a parameter it does not merge fails} -body {
    run [string map {"w=2u l=2u" "w=2u l=2u nf=2"} $three]
} -returnCodes error -match glob -result {*parameter nf not merged*}

test merge-3.3 {ports that differ from the schematic's fail} -body {
    run [string map {".subckt flat A B" ".subckt flat A C"} $three]
} -returnCodes error -match glob -result {*are not*}

test merge-3.4 {a missing input fails} -body {
    exec $tclsh $merge [file join $dir none.spice] [file join $dir o.spice] [spew s.spice ".subckt cell A\n.ends\n"]
} -returnCodes error -match glob -result {*cannot read*}

test merge-3.5 {a net labelled by two plain names fails} -body {
    run [string map {n1 x.S1} $three] "equiv \"x.S1\" \"P\"\nequiv \"Q\" \"x.S1\"\n"
} -returnCodes error -match glob -result {*labelled both*}

file delete -force $dir
cleanupTests
