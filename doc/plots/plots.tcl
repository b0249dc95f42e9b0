# EMPAS datasheet plots: the data of a sign-off run into build/plots/*.txt, then one gnuplot
# script a plot (doc/plots/NAME.gp, pngcairo) into doc/img/NAME.png. Figures are measured by the
# procedures of meas/ (the post scripts' own, loaded without their figures).
#
#     tclsh doc/plots/plots.tcl ?RUN? ?NAME ...?
#
# RUN is a sign-off run's folder (default build/signoff/empas), with the nominal run of each
# bench at each corner in RUN/spec/BENCH/CORNER (mismatch samples, CORNER_sample_N, are not
# read). NAME is slope, cycles, wake, servo_pm or boost; all by default. A plot is drawn from
# complete data only: a missing file, unreadable data or any gnuplot message fails it, and the
# script exits 1 once the other plots are made.

package require Tcl 8.6

namespace eval empas::plots {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable names {slope cycles wake servo_pm boost}
    variable corners {tt ss_cold ff_hot ss_hot ff_cold}
    # line colours of the corners, in the order of corners
    variable colours {#000000 #0072b2 #d55e00 #e69f00 #009e73}

    # ---- What the benches write: each file is named here and nowhere else.
    # benches/transfer.sp: time islope vin vout clk over the plateaus of the VIN x VOUT grid
    variable transfer_file transfer.dat
    # benches/servo.sp: frequency tv_re tv_im ti_re ti_im, one file a point: file, VOUT - VIN (V)
    variable servo_files {servo_1.dat 0.2 servo_2.dat 0.5 servo_3.dat 1.0 servo_4.dat 1.6 servo_5.dat 2.3}
    # benches/wake.sp: time islope clk en ... after EN rises: file, VOUT - VIN (V)
    variable wake_files {wake_slope_a.dat 0.5 wake_slope_b.dat 2.3}
    # bench model at tt: time_us il_a vout_v islope_ua, the boost loop on the model
    variable boost_files {boost_comp.dat comp boost_nocomp.dat nocomp}

    variable span {0.5 2.3}     ;# the slope's linearity span of VOUT - VIN (V), as post_transfer
    variable shown {0.5 2.3}    ;# VOUT - VIN (V) of the cycle traces
    variable ncycles 3          ;# whole cycles shown, the last of their plateau
    variable before_en 1e-6     ;# the wake trace starts this long before EN rises (s)
}

# procs SCRIPT: a post script's procedures without its figures: every top-level command of
# SCRIPT (meas/post_*.tcl) but the closing empas::post::run, which reads $SIGNOFF_DIR, prints
# the figures and exits. An error if SCRIPT has no such command.
proc empas::plots::procs {script} {
    set f [open $script r]
    try {
        set text [read $f]
    } finally {
        close $f
    }
    set saved [info script]
    info script $script
    set skipped 0
    try {
        set cmd ""
        foreach line [split $text \n] {
            append cmd $line \n
            if {![info complete $cmd]} {
                continue
            }
            if {[regexp {^\s*empas::post::run\s} $cmd]} {
                incr skipped
            } else {
                uplevel #0 $cmd
            }
            set cmd ""
        }
    } finally {
        info script $saved
    }
    if {!$skipped} {
        error "plots: $script has no empas::post::run"
    }
}

source [file join $empas::plots::root meas post.tcl]
empas::plots::procs [file join $empas::plots::root meas post_transfer.tcl]
empas::plots::procs [file join $empas::plots::root meas post_servo.tcl]

# folder RUN BENCH CORNER: the nominal run folder of BENCH at CORNER in the sign-off run RUN.
proc empas::plots::folder {run bench corner} {
    set dir [file join $run spec $bench $corner]
    if {![file isdirectory $dir]} {
        error "no folder $dir (bench $bench at $corner)"
    }
    return $dir
}

# input DIR NAME: the path of the file NAME in DIR, which must exist.
proc empas::plots::input {dir name} {
    set path [file join $dir $name]
    if {![file isfile $path]} {
        error "no file $path"
    }
    return $path
}

# grid PATH: the transfer bench's file PATH as empas::post::grid reads it for its run folder:
# a dict with T (s), I (ISLOPE, A) and plateaus.
proc empas::plots::grid {path} {
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} {
        set old $::env(SIGNOFF_DIR)
    }
    set ::env(SIGNOFF_DIR) [file dirname $path]
    try {
        return [empas::post::grid [file tail $path]]
    } finally {
        if {$had} {
            set ::env(SIGNOFF_DIR) $old
        } else {
            unset ::env(SIGNOFF_DIR)
        }
    }
}

# slopes G: the plateaus of the grid G within the span, in time order, as rows {dv slope}:
# VOUT - VIN (V, to 1 mV) and the slope of the measured cycle (A/s, which is uA/us) by
# empas::transfer::measure. At least 3 distinct dv.
proc empas::plots::slopes {g} {
    variable span
    lassign $span lo hi
    set rows {}
    foreach p [dict get $g plateaus] {
        set dv [dict get $p dv]
        if {$dv < $lo - 0.005 - 1e-9 || $dv > $hi + 0.005 + 1e-9} {
            continue
        }
        set p [empas::transfer::measure [dict get $g T] [dict get $g I] $p]
        lappend rows [list $dv [dict get $p slope]]
    }
    set distinct [llength [lsort -unique -real [lmap r $rows {lindex $r 0}]]]
    if {$distinct < 3} {
        error "$distinct distinct VOUT - VIN values within $lo to $hi V, fewer than 3"
    }
    return $rows
}

# fit ROWS: the least-squares line through ROWS {x y} at both ends of the span, as two rows.
proc empas::plots::fit {rows} {
    variable span
    lassign [empas::fit::line [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r 1}]] a b
    return [lmap x $span {list $x [expr {$a * $x + $b}]}]
}

# last_cycles G DV: ISLOPE over the last ncycles whole cycles of the first plateau of the grid
# G at VOUT - VIN = DV (within 5 mV), as rows {t_us i_ua}, time from the first cycle's edge.
proc empas::plots::last_cycles {g dv} {
    variable ncycles
    foreach p [dict get $g plateaus] {
        if {![empas::plateau::near [dict get $p dv] $dv]} {
            continue
        }
        set cyc [dict get $p cycles]
        if {[llength $cyc] < $ncycles} {
            error "the plateau at VOUT - VIN = $dv V holds [llength $cyc] whole cycles, fewer than $ncycles"
        }
        set t0 [lindex $cyc end-[expr {$ncycles - 1}] 0]
        lassign [empas::cycle::window [dict get $g T] [dict get $g I] $t0 [lindex $cyc end 1]] ts is
        return [lmap t $ts i $is {list [expr {($t - $t0) * 1e6}] [expr {$i * 1e6}]}]
    }
    error "no plateau at VOUT - VIN = $dv V"
}

# margins DIR: the servo loop's phase margin at each operating point, rows {dv pm_deg} in the
# order of servo_files, each by empas::servo::margin. DIR must hold no servo file that has no
# place in servo_files.
proc empas::plots::margins {dir} {
    variable servo_files
    set rows {}
    foreach {name dv} $servo_files {
        if {[catch {empas::servo::margin [input $dir $name]} m]} {
            error "$name: $m"
        }
        lappend rows [list $dv [dict get $m pm_deg]]
    }
    foreach path [glob -nocomplain -types f -directory $dir servo_*.dat] {
        if {![dict exists $servo_files [file tail $path]]} {
            error "$path has no VOUT - VIN here (servo files: [dict keys $servo_files])"
        }
    }
    return $rows
}

# wake_trace PATH: ISLOPE of a wake file from before_en ahead of EN's rise to the file's end,
# as rows {t_us i_ua}, time from EN's rise.
proc empas::plots::wake_trace {path} {
    variable before_en
    lassign [empas::post::columns $path islope en] T I en
    set ten [lindex [empas::cycle::rising $T $en [empas::cycle::midpoint $en]] 0]
    if {$ten eq ""} {
        error "[file tail $path]: EN never rises"
    }
    set t0 [expr {max($ten - $before_en, [lindex $T 0])}]
    lassign [empas::cycle::window $T $I $t0 [lindex $T end]] ts is
    return [lmap t $ts i $is {list [expr {($t - $ten) * 1e6}] [expr {$i * 1e6}]}]
}

# later_wakes PATH: the later rises of EN in a wake file (a power-down and a second wake), in us
# after the first rise; empty for one wake.
proc empas::plots::later_wakes {path} {
    lassign [empas::post::columns $path en] T en
    set rises [empas::cycle::rising $T $en [empas::cycle::midpoint $en]]
    if {![llength $rises]} {
        error "[file tail $path]: EN never rises"
    }
    set ten [lindex $rises 0]
    return [lmap t [lrange $rises 1 end] {format %.4g [expr {($t - $ten) * 1e6}]}]
}

# boost_trace PATH: the inductor current of a boost file, as rows {t_us il_ma}.
proc empas::plots::boost_trace {path} {
    set d [empas::wrdata::read $path]
    set T [empas::cycle::check_time [empas::wrdata::column $d time_us]]
    set IL [empas::wrdata::column $d il_a]
    return [lmap t $T i $IL {list $t [expr {$i * 1e3}]}]
}

# ---- One procedure a plot: data_NAME RUN reads all that the plot needs before anything is
# ---- written, and returns a dict of tables (file -> {source header rows}) and vars (gnuplot).

proc empas::plots::data_slope {run} {
    variable corners
    variable transfer_file
    set tables {}
    foreach c $corners {
        set path [input [folder $run transfer $c] $transfer_file]
        set rows [slopes [grid $path]]
        dict set tables slope_$c.txt [list $path "dv_v slope_ua_per_us" $rows]
        dict set tables slope_fit_$c.txt [list $path "dv_v fit_ua_per_us" [fit $rows]]
    }
    return [dict create tables $tables vars {}]
}

proc empas::plots::data_cycles {run} {
    variable transfer_file
    variable shown
    variable ncycles
    set path [input [folder $run transfer tt] $transfer_file]
    set g [grid $path]
    set tables {}
    foreach dv $shown {
        dict set tables cycles_$dv.txt [list $path "t_us islope_ua" [last_cycles $g $dv]]
    }
    return [dict create tables $tables vars [list shown $shown ncycles $ncycles corner tt]]
}

proc empas::plots::data_wake {run} {
    variable wake_files
    set dir [folder $run wake tt]
    set tables {}
    set shown {}
    set later {}
    foreach {name dv} $wake_files {
        set path [input $dir $name]
        dict set tables wake_$dv.txt [list $path "t_after_en_us islope_ua" [wake_trace $path]]
        lappend shown $dv
        set later [later_wakes $path]
    }
    return [dict create tables $tables vars [list shown $shown corner tt later $later]]
}

proc empas::plots::data_servo_pm {run} {
    variable corners
    set tables {}
    foreach c $corners {
        set dir [folder $run servo $c]
        dict set tables servo_pm_$c.txt [list $dir "dv_v pm_deg" [margins $dir]]
    }
    return [dict create tables $tables vars {}]
}

proc empas::plots::data_boost {run} {
    variable boost_files
    set dir [folder $run model tt]
    set tables {}
    foreach {name tag} $boost_files {
        set path [input $dir $name]
        dict set tables boost_$tag.txt [list $path "time_us il_ma" [boost_trace $path]]
    }
    return [dict create tables $tables vars [list corner tt]]
}

# table PATH SOURCE HEADER ROWS: writes a gnuplot table: two comment lines (what made it, from
# which file, and the columns), then the rows, each value as %.6g.
proc empas::plots::table {path source header rows} {
    if {![llength $rows]} {
        error "no rows for $path"
    }
    set f [open $path w]
    try {
        puts $f "# generated by doc/plots/plots.tcl from $source"
        puts $f "# $header"
        foreach r $rows {
            puts $f [join [lmap v $r {format %.6g $v}] " "]
        }
    } finally {
        close $f
    }
}

# png_note PATH TEXT: adds a tEXt chunk "Comment: TEXT" (Latin-1) after the PNG's header chunk.
proc empas::plots::png_note {path text} {
    set f [open $path rb]
    try {
        set data [read $f]
    } finally {
        close $f
    }
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan $data @8Iu len
    set at [expr {8 + 12 + $len}]
    set body "tEXtComment\x00[encoding convertto iso8859-1 $text]"
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set f [open $path wb]
    try {
        puts -nonewline $f [string range $data 0 $at-1]$chunk[string range $data $at end]
    } finally {
        close $f
    }
}

# make RUN NAME: the plot NAME from the sign-off run RUN: its data, its tables in build/plots,
# gnuplot on doc/plots/NAME.gp into build/plots/NAME.png, and that file moved to
# doc/img/NAME.png once gnuplot has run without a message. Returns the picture's path.
proc empas::plots::make {run name} {
    variable root
    variable names
    variable corners
    variable colours
    if {$name ni $names} {
        error "no plot $name (plots: $names)"
    }
    set d [data_$name $run]
    set build [file join $root build plots]
    file mkdir $build
    dict for {file t} [dict get $d tables] {
        table [file join $build $file] {*}$t
    }
    set png [file join $build $name.png]
    file delete $png
    set vars [list dir $build out $png corners $corners colours $colours {*}[dict get $d vars]]
    set e [join [lmap {k v} $vars {format "%s='%s'" $k $v}] "; "]
    set gp [file join $root doc plots $name.gp]
    if {[catch {exec gnuplot -e $e $gp} msg]} {
        file delete $png
        error "gnuplot on [file tail $gp]: [string trim $msg]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot on [file tail $gp] wrote no picture"
    }
    png_note $png "Generated by doc/plots/plots.tcl with doc/plots/$name.gp (gnuplot) from the sign-off run in $run"
    set img [file join $root doc img $name.png]
    file rename -force $png $img
    return $img
}

# main ARGV: tclsh doc/plots/plots.tcl ?RUN? ?NAME ...?
proc empas::plots::main {argv} {
    variable names
    set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/empas"}]
    set todo [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $names}]
    if {![file isdirectory [file join $run spec]]} {
        puts stderr "plots: $run is not a sign-off run's folder (no $run/spec): run make test or signoff run signoff/empas.toml first"
        exit 1
    }
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "plots: gnuplot is not on PATH (Debian: gnuplot-nox)"
        exit 1
    }
    set failed {}
    foreach name $todo {
        if {[catch {make $run $name} msg]} {
            puts stderr "plots: $name.png not written: $msg"
            lappend failed $name
        } else {
            puts "plots: wrote doc/img/$name.png"
        }
    }
    if {[llength $failed]} {
        puts stderr "plots: failed: $failed"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    empas::plots::main $argv
}
