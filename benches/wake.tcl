# EMPAS wake bench (command bench `wake`): the slope after EN rises, and the clamp's start-up.
#   1. Four ngspice processes side by side: benches/wake.sp three times, cases a, b and c (one
#      core each at VOUT - VIN = 0.5, 2.3 and 0.2 V, its sequencer co-simulated, two wakes), and
#      benches/wake_sd.sp (s and d: I1 after EN at 0.2 V, and after VOUT leaves the clamp point).
#      With SIGNOFF_FSONLY = 1, case b's first wake alone.
#   2. meas/post_wake.tcl on the files they wrote, whose figures this bench prints.
# Decks are run behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, with
# benches/empas_tb.inc and circuits/empas_core.spice inlined in place of their .include lines
# and $ROOT as the project's root. Exits 1 on any failed run or missing file, with no figure.
#
#     tclsh benches/wake.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas post.tcl]
source [file join $root meas runspice.tcl]

namespace eval empas::wakebench {
    variable inlined {benches/empas_tb.inc circuits/empas_core.spice}
}

# body PATH FSONLY ?WCASE?: the deck PATH with its .include lines of the inlined files taken out,
# $ROOT replaced by the project's root, and `.param fsonly = ...` set to FSONLY and
# `.param wcase = ...` to WCASE where it has them.
proc empas::wakebench::body {path fsonly {wcase 1}} {
    variable inlined
    set out {}
    set seen {}
    foreach line [split [empas::runspice::text $path] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line - f] && $f in $inlined} {
            lappend seen $f
            continue
        }
        lappend out $line
    }
    if {[lsort $seen] ne [lsort $inlined]} {
        error "$path: includes [join $seen {, }], not [join $inlined {, }]"
    }
    set body [string map [list {$ROOT} $::root] [join $out \n]]
    regsub -line {^\.param fsonly = .*$} $body ".param fsonly = $fsonly" body
    regsub -line {^\.param wcase = .*$} $body ".param wcase = $wcase" body
    return $body
}

if {[catch {
    set dir [empas::post::dir]
    set fsonly 0
    if {[info exists ::env(SIGNOFF_FSONLY)] && $::env(SIGNOFF_FSONLY) ne ""} {
        set fsonly [expr {int($::env(SIGNOFF_FSONLY))}]
    }
    set vvp [file join $root build rtl wake_seq.vvp]
    if {![file isfile $vvp]} {
        error "there is no file $vvp (make rtl)"
    }
    foreach f [glob -nocomplain -directory $dir wake_slope_*.dat wake_start_*.dat] {
        file delete -force $f
    }
    set ns empas::wakebench
    set inl [set ${ns}::inlined]
    if {$fsonly} {
        set d [empas::runspice::deck $dir wake_b [${ns}::body benches/wake.sp 1 2] $inl]
        empas::runspice::spiceall $dir [list $d {wake_slope_b.dat wake_start_b.dat}]
    } else {
        set runs {}
        foreach {wcase tag} {1 a 2 b 3 c} {
            set d [empas::runspice::deck $dir wake_$tag [${ns}::body benches/wake.sp 0 $wcase] $inl]
            lappend runs $d [list wake_slope_$tag.dat]
        }
        set d [empas::runspice::deck $dir wake_sd [${ns}::body benches/wake_sd.sp 0] $inl]
        lappend runs $d {wake_start_s.dat wake_start_d.dat}
        empas::runspice::spiceall $dir $runs
    }
} msg]} {
    puts stderr "wake: $msg"
    exit 1
}
if {[catch {exec tclsh [file join $root meas post_wake.tcl] 2>@1} out]} {
    puts $out
    exit 1
}
puts $out
