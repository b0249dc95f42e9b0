# EMPAS command benches: ngspice decks written into a run folder behind the header and netlist
# that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and run there in batch. Used by
# benches/model.tcl and benches/wake.tcl.

namespace eval empas::runspice {}

# text PATH: the whole file.
proc empas::runspice::text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# deck DIR NAME BODY ?EXTRA?: writes DIR/NAME.sp: the body's title line, the header and netlist
# that signoff gives, the files EXTRA inlined, then the rest of the body. Returns its path.
proc empas::runspice::deck {dir name body {extra {}}} {
    set lines [split $body \n]
    set out [list [lindex $lines 0]]
    foreach env {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($env)] || ![file isfile $::env($env)]} {
            error "$env does not name a file"
        }
        lappend out ".include $::env($env)"
    }
    foreach f $extra {
        lappend out "* ---- $f" [text $f]
    }
    lappend out {*}[lrange $lines 1 end]
    set path [file join $dir $name.sp]
    set fd [open $path w]
    puts $fd [join $out \n]
    close $fd
    return $path
}

# spice DIR DECK FILES: runs ngspice in batch on DECK in DIR, after removing the data files FILES
# that it must write; an error if ngspice fails, logs an error or leaves one of them unwritten.
proc empas::runspice::spice {dir deck files} {
    spiceall $dir [list $deck $files]
}

# spiceall DIR RUNS: RUNS is a list of DECK FILES pairs; runs ngspice in batch on every DECK in
# DIR side by side, each in its own process, after removing the data files FILES that it must
# write, and waits for all of them; an error if any fails, logs an error or leaves one of its
# files unwritten.
proc empas::runspice::spiceall {dir runs} {
    set dir [file normalize $dir]
    set abs {}
    foreach {deck files} $runs {
        lappend abs [file normalize $deck] $files
    }
    set runs $abs
    set t0 [clock milliseconds]
    set here [pwd]
    set started {}
    set failed {}
    cd $dir
    foreach {deck files} $runs {
        foreach f $files {
            file delete -force $f
        }
        set log [file rootname $deck].log
        if {[catch {open |[list ngspice -b $deck >& $log] w} ch]} {
            lappend failed "ngspice on [file tail $deck] did not start: $ch"
            continue
        }
        lappend started $ch $deck $files
    }
    foreach {ch deck files} $started {
        if {[catch {close $ch} msg]} {
            lappend failed "ngspice on [file tail $deck] failed (see [file rootname $deck].log):\
                [string range $msg 0 200]"
        }
    }
    cd $here
    if {[llength $failed]} {
        error [join $failed "; "]
    }
    foreach {deck files} $runs {
        set log [file rootname $deck].log
        set ftext [text $log]
        if {[regexp -line {^(Error|.*\merror\M.*)$} $ftext line]} {
            error "ngspice on [file tail $deck]: $line"
        }
        foreach f $files {
            if {![file isfile [file join $dir $f]]} {
                error "ngspice on [file tail $deck] wrote no $f (see $log)"
            }
        }
    }
    set names {}
    foreach {deck files} $runs {
        lappend names [file tail $deck]
    }
    empas::post::log "[join $names {, }]: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}
