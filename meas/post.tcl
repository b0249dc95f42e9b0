# EMPAS measurements: what every post script shares.
#
# A post script runs from the project's root after its deck, reads the files that the deck
# wrote in $SIGNOFF_DIR, and prints its figures as `name = value`, one a line. Figures are
# printed only once all of them are measured: on any error the script prints the reason on
# stderr, prints no figure, and exits 1. Log lines never hold ' = '.

set empas_meas_dir [file dirname [file normalize [info script]]]
foreach empas_meas_lib {wrdata fit cycle settle ac plateau} {
    source [file join $empas_meas_dir $empas_meas_lib.tcl]
}
unset empas_meas_lib empas_meas_dir

namespace eval empas::post {
    variable figures {}
}

# dir: the folder where the deck wrote its files, from SIGNOFF_DIR.
proc empas::post::dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $::env(SIGNOFF_DIR) is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

# files PATTERN: the deck's files matching PATTERN in dir, in dictionary order; at least one.
proc empas::post::files {pattern} {
    set found [lsort -dictionary [glob -nocomplain -types f -directory [dir] $pattern]]
    if {![llength $found]} {
        error "no file $pattern in [dir]"
    }
    return $found
}

# load PATH: the wrdata file PATH as a dict (empas::wrdata::read), with a log line that gives
# its rows and the span of its first column (the scale).
proc empas::post::load {path} {
    set data [empas::wrdata::read $path]
    set scale [lindex [dict keys $data] 0]
    set s [dict get $data $scale]
    log data [file tail $path] rows [llength $s] $scale [format %.6g [lindex $s 0]] \
        to [format %.6g [lindex $s end]]
    return $data
}

# columns PATH NAME...: reads the wrdata file PATH (load) and returns its checked time column
# followed by the columns NAME..., each a list, in that order.
proc empas::post::columns {path args} {
    set data [load $path]
    set out [list [empas::cycle::check_time [empas::wrdata::column $data time]]]
    foreach name $args {
        lappend out [empas::wrdata::column $data $name]
    }
    return $out
}

# grid FILE: a run of plateaus of VIN and VOUT (the transfer and tran decks), read from the
# wrdata file FILE in dir with the columns time islope vin vout clk: a dict with T (time),
# I (islope) and plateaus (empas::plateau::find on the rising clock edges).
proc empas::post::grid {file} {
    lassign [columns [file join [dir] $file] islope vin vout clk] T I vin vout clk
    set edges [empas::cycle::rising $T $clk [empas::cycle::midpoint $clk]]
    set plateaus [empas::plateau::find $T $vin $vout $edges]
    return [dict create T $T I $I plateaus $plateaus]
}

# figure NAME VALUE: records the figure NAME, printed as %.6g once the script has succeeded.
proc empas::post::figure {name value} {
    variable figures
    if {![string is double -strict $value] || [catch {expr {$value + 0.0}} v]
            || $v != $v || abs($v) > 1e300} {
        error "figure $name is not a finite number ($value)"
    }
    if {$v == 0} {
        set v 0.0
    }
    lappend figures $name [format %.6g $v]
}

# log WORDS...: one line for the log, printed at once; never in the figures' form.
proc empas::post::log {args} {
    set line [join $args " "]
    if {[string first " = " $line] >= 0} {
        error "log line in the figures' form: $line"
    }
    puts $line
}

# run NAME BODY: evaluates BODY at global level; prints the recorded figures if it succeeds,
# else the reason on stderr and exit status 1.
proc empas::post::run {name body} {
    variable figures
    if {[catch {uplevel #0 $body} msg]} {
        puts stderr "$name: $msg"
        exit 1
    }
    if {![llength $figures]} {
        puts stderr "$name: no figure measured"
        exit 1
    }
    foreach {fig value} $figures {
        puts "$fig = $value"
    }
    flush stdout
    exit 0
}
