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
    foreach f $files {
        file delete -force [file join $dir $f]
    }
    set log [file rootname $deck].log
    set t0 [clock milliseconds]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2>@1} msg]
    cd $here
    if {$failed} {
        error "ngspice on [file tail $deck] failed (see $log): [string range $msg 0 200]"
    }
    set ftext [text $log]
    if {[regexp -line {^(Error|.*\merror\M.*)$} $ftext line]} {
        error "ngspice on [file tail $deck]: $line"
    }
    foreach f $files {
        if {![file isfile [file join $dir $f]]} {
            error "ngspice on [file tail $deck] wrote no $f (see $log)"
        }
    }
    empas::post::log "[file tail $deck]: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}
