# Tests of meas/wrdata.tcl: reading ngspice wrdata files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]

# A scratch folder outside the project tree, removed at the end.
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-wrdata]
file mkdir $tmp
proc scratch {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Three rows as ngspice 45 writes them with wr_singlescale and wr_vecnames (leading and
# trailing blanks included).
set ngspice_text { time            v(a)            v(b)            i(v1)           
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 3.00000000e-10  3.00000000e-04  8.99730081e-08 -2.99910027e-07 
 6.00000000e-10  6.00000000e-04  2.69892040e-07 -5.99730108e-07 
}

test wrdata-1.1 {names in header order, values as numbers} -body {
    set d [empas::wrdata::read [scratch ng.dat $ngspice_text]]
    list [dict keys $d] [expr {[lindex [dict get $d time] 2] == 6e-10}] \
        [expr {[lindex [dict get $d i(v1)] 1] == -2.99910027e-07}] [llength [dict get $d v(b)]]
} -result {{time v(a) v(b) i(v1)} 1 1 3}

test wrdata-1.2 {ac file of real vectors: frequency and re/im columns} -body {
    set d [empas::wrdata::read [scratch ac.dat \
        " frequency       tv_re           tv_im          \n 1.00000000e+03  9.99960523e-01 -6.28293727e-03 \n 3.16227766e+03  9.99605372e-01 -1.98613356e-02 \n"]]
    list [dict keys $d] [lindex [dict get $d tv_im] 1]
} -result {{frequency tv_re tv_im} -0.0198613356}

test wrdata-1.3 {write then read gives the same values} -body {
    set path [file join $tmp rt.dat]
    set cols {{0 1e-6 2e-6} {1.5e-5 -2.25e-5 3.125e-7}}
    empas::wrdata::write $path {time islope} $cols
    set d [empas::wrdata::read $path]
    set same 1
    foreach name {time islope} col $cols {
        foreach a [dict get $d $name] b $col {
            if {$a != $b} {set same 0}
        }
    }
    list [dict keys $d] $same
} -result {{time islope} 1}

test wrdata-1.4 {decimal reading: a leading zero is not octal} -body {
    dict get [empas::wrdata::read [scratch oct.dat "x y\n010 1\n011 2\n"]] x
} -result {10.0 11.0}

test wrdata-1.5 {column: a named column, and an error for a missing one} -body {
    set d [empas::wrdata::read [scratch ng2.dat $ngspice_text]]
    list [llength [empas::wrdata::column $d v(a)]] [catch {empas::wrdata::column $d clk} msg] $msg
} -match glob -result {3 1 {*no column clk*}}

test wrdata-2.1 {missing file fails} -body {
    empas::wrdata::read [file join $tmp none.dat]
} -returnCodes error -match glob -result {*no file*}

test wrdata-2.2 {empty file fails} -body {
    empas::wrdata::read [scratch empty.dat ""]
} -returnCodes error -match glob -result {*empty*}

test wrdata-2.3 {blank-only file fails} -body {
    empas::wrdata::read [scratch blank.dat "  \n\n \n"]
} -returnCodes error -match glob -result {*empty*}

test wrdata-2.4 {no header (first line numbers) fails} -body {
    empas::wrdata::read [scratch nohead.dat " 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n"]
} -returnCodes error -match glob -result {*no header*}

test wrdata-2.5 {non-numeric field fails} -body {
    empas::wrdata::read [scratch text.dat "time v\n0 1\n1 abc\n2 3\n"]
} -returnCodes error -match glob -result {*line 3*non-numeric field 'abc' in column v*}

test wrdata-2.6 {nan fails as a non-numeric field} -body {
    empas::wrdata::read [scratch nan.dat "time v\n0 1\n1 nan\n2 3\n"]
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

test wrdata-2.7 {inf and hex fail} -body {
    list [catch {empas::wrdata::read [scratch inf.dat "time v\n0 1\n1 -inf\n"]}] \
        [catch {empas::wrdata::read [scratch hex.dat "time v\n0 1\n1 0x10\n"]}]
} -result {1 1}

test wrdata-2.8 {a truncated number fails} -body {
    empas::wrdata::read [scratch trunc.dat "time v\n0 1\n1 2.5e\n"]
} -returnCodes error -match glob -result {*non-numeric field '2.5e'*}

test wrdata-2.9 {ragged row (short) fails} -body {
    empas::wrdata::read [scratch short.dat "time v w\n0 1 2\n1 2\n2 3 4\n"]
} -returnCodes error -match glob -result {*line 3: 2 fields, the header names 3*}

test wrdata-2.10 {ragged row (long) fails} -body {
    empas::wrdata::read [scratch long.dat "time v\n0 1\n1 2 3\n"]
} -returnCodes error -match glob -result {*line 3: 3 fields*}

test wrdata-2.11 {fewer than 2 rows fails} -body {
    empas::wrdata::read [scratch one.dat "time v\n0 1\n"]
} -returnCodes error -match glob -result {*1 rows*fewer than 2*}

test wrdata-2.12 {header only fails} -body {
    empas::wrdata::read [scratch head.dat "time v\n"]
} -returnCodes error -match glob -result {*0 rows*}

test wrdata-2.13 {a repeated name (complex vector written as two columns) fails} -body {
    empas::wrdata::read [scratch cplx.dat " frequency v(b) v(b)\n 1e3 1.0 -0.1\n 1e4 0.9 -0.2\n"]
} -returnCodes error -match glob -result {*v(b) appears twice*}

test wrdata-2.14 {a brace in a field fails cleanly} -body {
    empas::wrdata::read [scratch brace.dat "time v\n0 1\n1 \{2\n"]
} -returnCodes error -match glob -result {*non-numeric field*}

file delete -force $tmp
cleanupTests
