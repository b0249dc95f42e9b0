# Tests of the datasheet plots' data extraction (doc/plots/plots.tcl) on small synthetic run
# folders. gnuplot is not run.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots plots.tcl]
source [file join $root tests synth.tcl]
# the log lines of the post scripts' procedures (data read, rows) are not tested here
proc empas::post::log {args} {}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-plots-[pid]]
file mkdir $tmp
set case 0

# newrun: a fresh run folder under the scratch folder.
proc newrun {} {
    set run [file join $::tmp run[incr ::case]]
    file mkdir [file join $run spec]
    return $run
}

# benchdir RUN BENCH CORNER: the run folder of BENCH at CORNER, made.
proc benchdir {run bench corner} {
    set dir [file join $run spec $bench $corner]
    file mkdir $dir
    return $dir
}

# text PATH TEXT: a file holding TEXT.
proc text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# The grid: the measured cycle (second-to-last) ramps at 8.75, 24.5 and 40.25 A/s at VOUT - VIN
# = 0.5, 1.4 and 2.3 V, the cycles before it at other slopes; 0.2 V and the clamp point lie
# outside the linearity span.
set grid {
    {1.8 2.3 {4.0 4.0 8.75 8.75}}
    {1.8 2.0 {3.0 3.0 3.0}}
    {1.4 2.8 {12.0 12.0 24.5 24.5}}
    {1.0 3.3 {20.0 20.0 40.25 40.25}}
    {1.8 1.675 {0.05 0.05 0.05}}
}
set gridrun [newrun]
set gridfile [file join [benchdir $gridrun transfer tt] transfer.dat]
plateaus_file $gridfile $grid 0.5e-6

test plots-1.1 {the post scripts' procedures are loaded, their figures not run} -body {
    list [llength [info commands empas::transfer::measure]] [llength [info commands empas::servo::margin]]
} -result {1 1}

test plots-1.2 {slopes: the grid points within 0.5 to 2.3 V, in time order, at the measured cycle} -body {
    set rows [empas::plots::slopes [empas::plots::grid $gridfile]]
    lmap r $rows {list [lindex $r 0] [near [lindex $r 1] [expr {[lindex $r 0] * 17.5}] 1e-6]}
} -result {{0.5 1} {1.4 1} {2.3 1}}

test plots-1.3 {fit: the line through the points at both ends of the span} -body {
    lmap r [empas::plots::fit {{0.5 8.0} {1.4 26.0} {2.3 44.0}}] {format "%.3f %.3f" {*}$r}
} -result {{0.500 8.000} {2.300 44.000}}

test plots-1.4 {grid leaves SIGNOFF_DIR as it was} -body {
    set env(SIGNOFF_DIR) /elsewhere
    empas::plots::grid $gridfile
    set env(SIGNOFF_DIR)
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result /elsewhere

test plots-2.1 {last_cycles: the last three cycles at 0.5 V, time from their first edge} -body {
    set rows [empas::plots::last_cycles [empas::plots::grid $gridfile] 0.5]
    set first 0.0
    foreach r $rows {
        if {[lindex $r 0] < 1.0} {
            set first [expr {max($first, [lindex $r 1])}]
        }
    }
    # the first shown cycle ramps at 4 A/s up to 0.98 us: 3.92 uA
    list [near [lindex $rows 0 0] 0.0 1e-6] [near [lindex $rows end 0] 3.0 0.01] [near $first 3.92 1e-3]
} -result {1 1 1}

test plots-2.2 {last_cycles: no plateau at that VOUT - VIN fails} -body {
    empas::plots::last_cycles [empas::plots::grid $gridfile] 1.0
} -returnCodes error -result {no plateau at VOUT - VIN = 1.0 V}

test plots-2.3 {data_cycles: both traces from the tt run} -body {
    set d [empas::plots::data_cycles $gridrun]
    list [dict keys [dict get $d tables]] [dict get $d vars]
} -result {{cycles_0.5.txt cycles_2.3.txt} {shown {0.5 2.3} ncycles 3 corner tt}}

test plots-3.1 {data_slope: a corner's run missing fails, naming its folder} -body {
    empas::plots::data_slope $gridrun
} -returnCodes error -match glob -result {no folder */spec/transfer/ss_cold (bench transfer at ss_cold)}

test plots-3.2 {data_slope: a corner's folder without its file fails} -body {
    set run [newrun]
    foreach c $empas::plots::corners {
        file link -symbolic [benchdir $run transfer $c]/transfer.dat $gridfile
    }
    file delete [file join $run spec transfer ff_cold transfer.dat]
    empas::plots::data_slope $run
} -returnCodes error -match glob -result {no file */spec/transfer/ff_cold/transfer.dat}

test plots-3.3 {a garbled transfer file fails} -body {
    set dir [benchdir [newrun] transfer tt]
    text [file join $dir transfer.dat] " time islope vin vout clk\n 0 0 1 2 0\n 1e-9 0 1 2 x\n"
    empas::plots::grid [file join $dir transfer.dat]
} -returnCodes error -match glob -result {*non-numeric field 'x' in column clk*}

# servo_file PATH A0 FD FP: a servo file of the loop T = A0/((1+jf/FD)(1+jf/FP)), 1 Hz to
# 1 GHz at 40 points a decade, with Tv = Ti = 2T + 1, whose Middlebrook combination is T.
proc servo_file {path a0 fd fp} {
    set F {}; set VR {}; set VI {}
    for {set i 0} {$i <= 360} {incr i} {
        set f [expr {10.0 ** ($i / 40.0)}]
        lassign [empas::ac::cdiv [list $a0 0.0] \
            [empas::ac::cmul [list 1.0 [expr {$f / $fd}]] [list 1.0 [expr {$f / $fp}]]]] re im
        lappend F $f
        lappend VR [expr {2.0 * $re + 1.0}]
        lappend VI [expr {2.0 * $im}]
    }
    empas::wrdata::write $path {frequency tv_re tv_im ti_re ti_im} [list $F $VR $VI $VR $VI]
}

# A0 = sqrt(2 (1 + (FP/FD)^2)) puts the crossover at FP: PM = 135 deg - atan(FP/FD).
proc servo_run {} {
    set dir [benchdir [newrun] servo tt]
    set k 0
    foreach fp {1e5 1e5 1e5 1e5 1e4} {
        servo_file [file join $dir servo_[incr k].dat] [expr {sqrt(2.0 * (1 + ($fp / 100.0) ** 2))}] 100.0 $fp
    }
    return $dir
}

test plots-4.1 {margins: each file at its VOUT - VIN, the phase margin known} -body {
    set pi [expr {acos(-1.0)}]
    set rows [empas::plots::margins [servo_run]]
    lmap r $rows fp {1e5 1e5 1e5 1e5 1e4} {
        list [lindex $r 0] [near [lindex $r 1] [expr {135.0 - atan($fp / 100.0) * 180.0 / $pi}] 0.05]
    }
} -result {{0.2 1} {0.5 1} {1.0 1} {1.6 1} {2.3 1}}

test plots-4.2 {margins: a missing point fails} -body {
    set dir [servo_run]
    file delete [file join $dir servo_3.dat]
    empas::plots::margins $dir
} -returnCodes error -match glob -result {servo_3.dat: no file */servo_3.dat}

test plots-4.3 {margins: a file with no place on the axis fails} -body {
    set dir [servo_run]
    file copy [file join $dir servo_1.dat] [file join $dir servo_6.dat]
    empas::plots::margins $dir
} -returnCodes error -match glob -result {*servo_6.dat has no VOUT - VIN here*}

# wake_file PATH TEN: 0 to 10 us every 5 ns, EN rising at TEN over 2 ns, islope = t (A/s).
proc wake_file {path ten} {
    set T {}; set I {}; set C {}; set E {}
    for {set j 0} {$j <= 2000} {incr j} {
        set t [expr {$j * 5e-9}]
        lappend T $t
        lappend I $t
        lappend C [expr {fmod($t, 1e-6) < 0.5e-6 ? 1.2 : 0.0}]
        lappend E [expr {min(1.2, max(0.0, 1.2 * ($t - $ten) / 2e-9))}]
    }
    empas::wrdata::write $path {time islope clk en} [list $T $I $C $E]
}

test plots-5.1 {wake_trace: from 1 us before EN to the end, time from EN's rise} -body {
    set dir [benchdir [newrun] wake tt]
    wake_file [file join $dir wake_slope_a.dat] 3.3e-6
    set rows [empas::plots::wake_trace [file join $dir wake_slope_a.dat]]
    # EN's rise is read between samples 5 ns apart
    list [near [lindex $rows 0 0] -1.0 0.01] [near [lindex $rows 0 1] 2.3 0.01] \
        [near [lindex $rows end 0] 6.7 0.01] [near [lindex $rows end 1] 10.0 1e-6]
} -result {1 1 1 1}

test plots-5.2 {wake_trace: EN that never rises fails} -body {
    set dir [benchdir [newrun] wake tt]
    wake_file [file join $dir wake_slope_a.dat] 20e-6
    empas::plots::wake_trace [file join $dir wake_slope_a.dat]
} -returnCodes error -result {wake_slope_a.dat: EN never rises}

test plots-5.3 {data_wake: both files, one missing fails} -body {
    set run [newrun]
    set dir [benchdir $run wake tt]
    wake_file [file join $dir wake_slope_a.dat] 3.3e-6
    empas::plots::data_wake $run
} -returnCodes error -match glob -result {no file */wake_slope_b.dat}

test plots-5.4 {later_wakes: a second rise of EN, in us after the first; none for one wake} -body {
    set dir [benchdir [newrun] wake tt]
    set path [file join $dir wake_slope_a.dat]
    set T {}; set I {}; set C {}; set E {}
    for {set j 0} {$j <= 2000} {incr j} {
        set t [expr {$j * 5e-9}]
        lappend T $t; lappend I $t; lappend C 0.0
        lappend E [expr {($t > 1.0e-6 && $t < 4.0e-6) || $t > 4.3e-6 ? 1.2 : 0.0}]
    }
    empas::wrdata::write $path {time islope clk en} [list $T $I $C $E]
    set two [empas::plots::later_wakes $path]
    wake_file $path 3.3e-6
    list [llength $two] [near [lindex $two 0] 3.3 0.01] [empas::plots::later_wakes $path]
} -result {1 1 {}}

set boost " time_us il_a vout_v islope_ua\n 0.0 0.40 3.3 0.0\n 0.5 0.45 3.3 20.0\n 1.0 0.41 3.3 0.0\n"

test plots-6.1 {data_boost: the inductor current in mA against time} -body {
    set run [newrun]
    set dir [benchdir $run model tt]
    text [file join $dir boost_comp.dat] $boost
    text [file join $dir boost_nocomp.dat] $boost
    set d [empas::plots::data_boost $run]
    list [dict keys [dict get $d tables]] [lindex [dict get $d tables boost_comp.txt] 2]
} -result {{boost_comp.txt boost_nocomp.txt} {{0.0 400.0} {0.5 450.0} {1.0 410.0}}}

test plots-6.2 {data_boost: no file without compensation fails, naming it} -body {
    set run [newrun]
    text [file join [benchdir $run model tt] boost_comp.dat] $boost
    empas::plots::data_boost $run
} -returnCodes error -match glob -result {no file */spec/model/tt/boost_nocomp.dat}

test plots-6.3 {data_boost: a garbled file fails} -body {
    set run [newrun]
    set dir [benchdir $run model tt]
    text [file join $dir boost_comp.dat] [string map {0.45 0.4.5} $boost]
    text [file join $dir boost_nocomp.dat] $boost
    empas::plots::data_boost $run
} -returnCodes error -match glob -result {*non-numeric field '0.4.5' in column il_a*}

test plots-6.4 {data_boost: a file without the current's column fails} -body {
    set run [newrun]
    set dir [benchdir $run model tt]
    text [file join $dir boost_comp.dat] [string map {il_a il_ma} $boost]
    text [file join $dir boost_nocomp.dat] $boost
    empas::plots::data_boost $run
} -returnCodes error -match glob -result {*no column il_a*}

test plots-6.5 {data_boost: no model run at tt fails} -body {
    empas::plots::data_boost [newrun]
} -returnCodes error -match glob -result {no folder */spec/model/tt (bench model at tt)}

test plots-7.1 {table: a comment naming the generator and source, then the rows} -body {
    set path [file join $tmp table.txt]
    empas::plots::table $path src.dat "x_v y_ua" {{0.5 8.75} {2.3 40.25}}
    set f [open $path]; set t [read $f]; close $f
    set t
} -result "# generated by doc/plots/plots.tcl from src.dat\n# x_v y_ua\n0.5 8.75\n2.3 40.25\n"

test plots-7.2 {table: no rows fails} -body {
    empas::plots::table [file join $tmp empty.txt] src.dat "x y" {}
} -returnCodes error -match glob -result {no rows for *empty.txt}

# png FILE: the smallest PNG, 1 x 1 grey: its header, one data chunk and its end.
proc png {path} {
    set ihdr "IHDR[binary format IIccccc 1 1 8 0 0 0 0]"
    set idat "IDAT[zlib compress "\x00\x80"]"
    set f [open $path wb]
    puts -nonewline $f "\x89PNG\r\n\x1a\n"
    foreach c [list $ihdr $idat IEND] {
        puts -nonewline $f [binary format I [expr {[string length $c] - 4}]]$c[binary format I [zlib crc32 $c]]
    }
    close $f
    return $path
}

# chunks FILE: the PNG's chunks in order, each {type ok body}, ok whether its CRC holds.
proc chunks {path} {
    set f [open $path rb]; set d [read $f]; close $f
    set out {}
    for {set i 8} {$i < [string length $d]} {incr i [expr {12 + $n}]} {
        binary scan $d @${i}Iu n
        set c [string range $d $i+4 [expr {$i + 7 + $n}]]
        binary scan $d @[expr {$i + 8 + $n}]Iu crc
        lappend out [list [string range $c 0 3] [expr {$crc == [zlib crc32 $c]}] [string range $c 4 end]]
    }
    return $out
}

test plots-7.3 {png_note: a Comment chunk after the header, CRCs right} -body {
    set path [png [file join $tmp note.png]]
    empas::plots::png_note $path "Generated by doc/plots/plots.tcl"
    lmap c [chunks $path] {lrange $c 0 1}
} -result {{IHDR 1} {tEXt 1} {IDAT 1} {IEND 1}}

test plots-7.4 {png_note: the text, keyword first} -body {
    set path [png [file join $tmp note2.png]]
    empas::plots::png_note $path "from build/signoff/empas"
    lindex [chunks $path] 1 2
} -result "Comment\x00from build/signoff/empas"

test plots-7.5 {png_note: a file that is not a PNG fails} -body {
    empas::plots::png_note [text [file join $tmp not.png] "GIF89a......"] x
} -returnCodes error -match glob -result {*not.png is not a PNG}

test plots-7.6 {make: an unknown plot fails before anything is read} -body {
    empas::plots::make [newrun] ripple
} -returnCodes error -result {no plot ripple (plots: slope cycles wake servo_pm boost)}

file delete -force $tmp
cleanupTests
