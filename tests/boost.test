# Tests of model/boost.sh's parameter file: the lines it turns into the bench's parameters and
# the lines it refuses. Stand-ins for iverilog and vvp (first on PATH) record the compiler's
# arguments and print a figure, so that no simulation runs.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model boost.sh]

# A scratch folder outside the project tree, removed at the end.
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-boost-[pid]]
file mkdir [file join $tmp bin]
proc scratch {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
# par NAME TEXT: a parameter file in the scratch folder, named relative to it (boost runs there)
proc par {name text} {
    file tail [scratch $name $text]
}
file attributes [scratch bin/iverilog {#!/bin/sh
printf '%s\n' "$*" >> "$SIGNOFF_DIR/iverilog.args"
while [ $# -gt 0 ]; do [ "$1" = -o ] && : > "$2"; shift; done
exit 0
}] -permissions 0755
file attributes [scratch bin/vvp {#!/bin/sh
[ -n "$BOOST_TEST_NOFIG" ] || echo "p2_pct = 0.5"
exit 0
}] -permissions 0755

# boost FILE: runs boost.sh from the scratch folder on FILE ("" for none); returns the exit
# status, the -P arguments of the compiler's first call, and the last line printed
proc boost {file} {
    set out [file join $::tmp out]
    file delete -force $out
    set ::env(SIGNOFF_DIR) $out
    set ::env(PATH) [file join $::tmp bin]:$::env(PATH)
    set cwd [pwd]
    cd $::tmp
    set status [catch {exec bash $::script {*}[expr {$file eq "" ? "" : [list $file]}] 2>@1} text]
    cd $cwd
    set ::env(PATH) [join [lrange [split $::env(PATH) :] 1 end] :]
    unset ::env(SIGNOFF_DIR)
    set p {}
    if {[file exists [file join $out iverilog.args]]} {
        set f [open [file join $out iverilog.args]]
        set first [lindex [split [read $f] \n] 0]
        close $f
        foreach {- v} [regexp -all -inline -- {-P (boost_tb\.[A-Z_0-9]+=\S+)} $first] {
            lappend p $v
        }
    }
    regsub {\n?child process exited abnormally$} $text {} text
    list $status $p [lindex [split [string trim $text] \n] end]
}

test boost-1.1 {no file: the bench's defaults, both runs, two figures} -body {
    boost ""
} -result {0 boost_tb.COMP=1 {p2_nocomp_pct = 0.5}}

test boost-1.2 {a good file: comments, blank lines, spacing, signs, exponents, CRLF} -body {
    boost [par good.par [join {"# ss_cold" "K = 0.3312" "" "  SQ=4.6e6\r" "VOFF = -2.5e-3" \
        "R0 = 80e3" "A0 = .52" "T_RST = 18." "TAU_EN = 420   " ""} \n]]
} -result [list 0 [list boost_tb.K=0.3312 boost_tb.SQ=4.6e6 boost_tb.VOFF=-2.5e-3 boost_tb.R0=80e3 \
    boost_tb.A0=.52 boost_tb.T_RST=18. boost_tb.TAU_EN=420 boost_tb.COMP=1] {p2_nocomp_pct = 0.5}]

test boost-1.3 {a last line without a newline is read} -body {
    lindex [boost [par last.par "K = 0.34\nSQ = 5.1e6"]] 1
} -result {boost_tb.K=0.34 boost_tb.SQ=5.1e6 boost_tb.COMP=1}

test boost-2.1 {an unknown name fails before anything is compiled} -body {
    boost [par unknown.par "K = 0.34\nKK = 0.35\n"]
} -result {1 {} {boost: unknown.par line 2: unknown parameter 'KK' (known: K VOFF R0 SQ A0 T_RST TAU_EN )}}

test boost-2.2 {the bench's own parameters are not the model's: COMP and T_STEP fail} -body {
    list [lindex [boost [par comp.par "COMP = 0\n"]] 0] \
         [lindex [boost [par tstep.par "T_STEP = 2\n"]] 0]
} -result {1 1}

test boost-2.3 {a garbled line fails} -body {
    boost [par garbled.par "K = 0.34\nSQ 5e6\n"]
} -result {1 {} {boost: garbled.par line 2: not 'NAME = number': SQ 5e6}}

test boost-2.4 {values that are not plain numbers fail} -body {
    set r {}
    foreach v {1_000 abc 0.3V 1e 5e6e2 {0.3 0.4} {} 0x10} {
        lappend r [lindex [boost [par value.par "K = $v\n"]] 0]
    }
    set r
} -result {1 1 1 1 1 1 1 1}

test boost-2.5 {a name given twice fails} -body {
    lindex [boost [par twice.par "SQ = 5e6\nSQ = 4e6\n"]] 2
} -result {boost: twice.par line 2: 'SQ' given twice}

test boost-2.6 {a missing file fails} -body {
    lrange [boost [file join $tmp none.par]] 0 1
} -result {1 {}}

test boost-3.1 {a run without its figure fails} -body {
    set env(BOOST_TEST_NOFIG) 1
    set r [boost [par ok.par "K = 0.34\n"]]
    unset env(BOOST_TEST_NOFIG)
    list [lindex $r 0] [lindex $r 2]
} -result {1 {boost: the bench printed no figure (with compensation)}}

file delete -force $tmp
cleanupTests
